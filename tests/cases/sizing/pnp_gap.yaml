# Bad sizing case: wells closer than nwell.2a
kit: sky130A
cells:
  tight_pnp: {primitive: pnp_array, dummy_rings: 1, unit_gap: 1.0}
