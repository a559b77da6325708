# Bad sizing case: a kit that is not on this machine
kit: nokit
cells:
  any_ring: {primitive: guard_ring, nwell: false, width: 2.0, height: 2.0}
