- stage: mdac
- kit: ihp-sg13g2
- gain: 4
