* an instance with one pin short
.subckt plate A B VSS
c1 A B 1f
.ends plate
.subckt cell A B VSS
x1 A B plate
.ends cell
