stage: mdac
kit: ihp-sg13g2
gain: [4
settling: {accuracy: 5.0e-4, window: 40.0e-9
