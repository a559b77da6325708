# A member that names a transistor terminal and a bipolar terminal
cells:
  pair:
    groups:
      pair: [{gate: GA, emitter: E1}, {emitter: E8}]
