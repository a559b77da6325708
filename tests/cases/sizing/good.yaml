# Good sizing case: the smallest cell of each primitive
kit: sky130A
cells:
  small_pair: {primitive: diff_pair, common: source, finger_width: 0.42, length: 0.15, fingers: 1}
  small_quad: {primitive: switch_quad, finger_width: 0.42, length: 0.15, fingers: 1}
  small_ring: {primitive: guard_ring, nwell: true, width: 1.0, height: 1.0}
  small_mirror: {primitive: cascode_mirror, polarity: p, finger_width: 0.42, length: 0.15, fingers: 2, ratios: [1]}
  small_resistors: {primitive: res_array, unit_width: 0.35, unit_length: 0.51, resistors: 2, units: 2, connection: series}
  small_capacitors: {primitive: mim_array, unit_side: 2.0, array_side: 4, capacitors: 2}
  small_pnp: {primitive: pnp_array, dummy_rings: 1, unit_gap: 1.27}
