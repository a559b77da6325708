# Bad sizing case: a finger width below the kit's minimum of 0.42 um
kit: sky130A
cells:
  narrow_quad: {primitive: switch_quad, finger_width: 0.415, length: 0.15, fingers: 1}
