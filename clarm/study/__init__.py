"""Simulation studies outside CI: the schematic check, the Gm stage, and the bias crossings, loop and resistor study."""
