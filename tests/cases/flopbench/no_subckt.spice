* no subckt here
.subckt other_cell A B
.ends
