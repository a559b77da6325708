"""Magic Tcl layout generators of the SKY130 primitives."""
