# A group of one MiM capacitor member and one PNP member
cells:
  mim:
    groups:
      pair: [{top: C1_TOP}, {emitter: E8}]
