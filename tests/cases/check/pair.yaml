# Matched groups of the toy pair, declared by the gates of its members
cells:
  pair:
    groups:
      pair: [{gate: GA}, {gate: GB}]
