# A member that names a transistor terminal and a resistor terminal
cells:
  resistors:
    groups:
      pair: [{gate: GA, plus: R1_A}, {plus: R2_A, minus: R2_B}]
