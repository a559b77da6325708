# A group of one member, which matches nothing against anything
cells:
  pair:
    groups:
      pair: [{gate: GA}]
