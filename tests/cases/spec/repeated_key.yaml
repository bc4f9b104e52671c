stage: mdac
gain: 4
gain: 8
