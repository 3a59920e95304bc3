* a capacitor with a multiplier that the reader would otherwise leave out
.subckt cell A B
c1 A B 1f m=2
.ends cell
