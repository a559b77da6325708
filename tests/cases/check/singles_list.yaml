# Singles as a list, not a mapping of names to members
cells:
  pair:
    groups:
      pair: [{gate: GA}, {gate: GB}]
    singles: [{gate: GA}]
