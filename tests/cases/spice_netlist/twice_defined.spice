* one subcircuit defined twice
.subckt cell A B
c1 A B 1f
.ends cell
.subckt cell A B
c1 A B 2f
.ends cell
