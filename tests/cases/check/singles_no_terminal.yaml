# A single that names no terminal, so no device kind
cells:
  pair:
    groups:
      pair: [{gate: GA}, {gate: GB}]
    singles:
      start: {}
