"""One file per cell family: each gives the netlist description and the layout."""
