* an .ends that names another subcircuit
.subckt cell A B
c1 A B 1f
.ends other
