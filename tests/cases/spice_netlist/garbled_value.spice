* a capacitor value that is no number
.subckt cell A B
c1 A B 1.2.3f
.ends cell
