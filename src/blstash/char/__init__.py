"""The characteriser: Liberty from ngspice runs on the extracted netlists."""
