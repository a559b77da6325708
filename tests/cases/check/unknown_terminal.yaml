# A member declared by a terminal that a transistor does not have
cells:
  pair:
    groups:
      pair: [{gate: GA}, {base: GB}]
