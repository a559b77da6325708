# A group of one transistor member and one resistor member
cells:
  resistors:
    groups:
      pair: [{gate: GA}, {plus: R2_A, minus: R2_B}]
