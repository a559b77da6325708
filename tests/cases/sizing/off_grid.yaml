# Bad sizing case: a finger width off the 5 nm grid
kit: sky130A
cells:
  odd_pair: {primitive: diff_pair, common: source, finger_width: 0.4225, length: 0.15, fingers: 1}
