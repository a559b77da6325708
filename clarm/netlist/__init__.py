"""Schematic netlists rendered from the sizing file, apart from the layout code."""
