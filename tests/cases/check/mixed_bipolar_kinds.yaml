# A group of one resistor member and one bipolar member
cells:
  pair:
    groups:
      pair: [{plus: R1_A, minus: R1_B}, {emitter: E8}]
