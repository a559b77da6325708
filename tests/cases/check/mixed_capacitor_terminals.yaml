# A member that names a transistor terminal and a MiM capacitor terminal
cells:
  mim:
    groups:
      pair: [{top: C1_TOP, gate: GA}, {top: C2_TOP}]
