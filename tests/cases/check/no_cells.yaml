# Groups without the cells key above them
pair:
  groups:
    pair: [{gate: GA}, {gate: GB}]
