# Bad sizing case: an odd count of units a resistor
kit: sky130A
cells:
  odd_resistors: {primitive: res_array, unit_width: 0.69, unit_length: 4.0, resistors: 2, units: 3, connection: parallel}
