* a deck whose netlist is missing
.include cycles_absent.spice
V1 a 0 1.2
R1 a 0 1k
.op
.end
