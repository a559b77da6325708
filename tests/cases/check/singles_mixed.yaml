# A single that names a transistor terminal and a MiM capacitor terminal
cells:
  pair:
    groups:
      pair: [{gate: GA}, {gate: GB}]
    singles:
      start: {gate: GA, top: C1_TOP}
