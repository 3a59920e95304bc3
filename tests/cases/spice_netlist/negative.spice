* a negative capacitor
.subckt cell A B
c1 A B -1f
.ends cell
