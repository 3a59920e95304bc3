* a subcircuit without its .ends
.subckt cell A B
c1 A B 1f
