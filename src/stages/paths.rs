// whole-path ngspice runs (being written)
