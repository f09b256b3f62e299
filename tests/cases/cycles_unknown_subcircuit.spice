* an instance of a subcircuit nobody defines
V1 a 0 1.2
X1 a 0 cycles_nowhere
.op
.end
