# Bad sizing case: a block's layout key whose single mixes two device kinds
kit: sky130A
block: small
cells:
  small_pair: {primitive: diff_pair, common: source, finger_width: 0.42, length: 0.15, fingers: 1}
layout:
  small_start:
    singles:
      start: {gate: GS, plus: R1_A}
