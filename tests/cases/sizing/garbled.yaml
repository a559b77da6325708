# Bad sizing case: broken YAML
kit: sky130A
cells:
  broken_pair: {primitive: diff_pair, common: source, finger_width: [1.0
