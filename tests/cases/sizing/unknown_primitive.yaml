# Bad sizing case: a primitive that has no generator
kit: sky130A
cells:
  some_mirror: {primitive: current_mirror, finger_width: 1.0, length: 0.15, fingers: 1}
