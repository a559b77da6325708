# Bad sizing case: the pair has no finger_width
kit: sky130A
cells:
  pair_without_width: {primitive: diff_pair, common: source, length: 0.15, fingers: 2}
