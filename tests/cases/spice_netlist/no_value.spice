* a capacitor line without its value
.subckt cell A B
c1 A B
.ends cell
