# A member whose gate net GC has no label in the toy pair
cells:
  pair:
    groups:
      pair: [{gate: GA}, {gate: GC}]
