# Not YAML: an unclosed flow mapping
cells:
  pair: {groups: {pair: [{gate: GA}, {gate: GB}]
