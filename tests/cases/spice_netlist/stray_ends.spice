* an .ends with no subcircuit open
c1 a b 1f
.ends cell
