* A netlist with no .subckt line for its cell
S1 VPWR Y A VGND pullup
