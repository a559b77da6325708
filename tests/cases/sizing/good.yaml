# Good sizing case: the smallest cell of each primitive
kit: sky130A
cells:
  small_pair: {primitive: diff_pair, common: source, finger_width: 0.42, length: 0.15, fingers: 1}
  small_quad: {primitive: switch_quad, finger_width: 0.42, length: 0.15, fingers: 1}
  small_ring: {primitive: guard_ring, nwell: true, width: 1.0, height: 1.0}
