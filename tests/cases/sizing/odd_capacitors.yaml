# Bad sizing case: an odd count of capacitors in a MiM array
kit: sky130A
cells:
  three_capacitors: {primitive: mim_array, unit_side: 5.0, array_side: 4, capacitors: 3}
