* a subcircuit that places itself
.subckt cell A B
c1 A B 1f
x1 A B cell
.ends cell
