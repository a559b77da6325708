# Bad sizing case: two devices with one two-finger unit each, which no symmetric row holds
kit: sky130A
cells:
  lopsided_mirror: {primitive: cascode_mirror, polarity: n, finger_width: 1.0, length: 0.5, fingers: 2, ratios: [1, 1]}
