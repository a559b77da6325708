# Bad sizing case: more fingers than the generator draws
kit: sky130A
cells:
  wide_quad: {primitive: switch_quad, finger_width: 1.0, length: 0.15, fingers: 17}
