# Bad sizing case: three rings of dummies, one more than the generator draws
kit: sky130A
cells:
  wide_pnp: {primitive: pnp_array, dummy_rings: 3, unit_gap: 1.5}
