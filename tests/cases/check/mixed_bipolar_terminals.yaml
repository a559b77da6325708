# A member that names a resistor terminal and a PNP terminal
cells:
  pnp:
    groups:
      ratio: [{emitter: E1, minus: R1_B}, {emitter: E8}]
