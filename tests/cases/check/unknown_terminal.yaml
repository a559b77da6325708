# A member declared by a terminal that no device kind has
cells:
  pair:
    groups:
      pair: [{gate: GA}, {anode: GB}]
