# A cell that declares its dummies, which the checker finds for itself
cells:
  pair:
    groups:
      pair: [{gate: GA}, {gate: GB}]
    dummies: [{gate: VSS}]
