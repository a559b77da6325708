# Bad sizing case: a gate length below the kit's minimum of 0.15 um
kit: sky130A
cells:
  short_pair: {primitive: diff_pair, common: gate, finger_width: 1.0, length: 0.145, fingers: 1}
