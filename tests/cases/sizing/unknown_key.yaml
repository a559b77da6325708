# Bad sizing case: a key that the ring does not take
kit: sky130A
cells:
  spaced_ring: {primitive: guard_ring, nwell: false, width: 2.0, height: 2.0, spacing: 1.0}
