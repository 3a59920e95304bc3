* a subcircuit defined inside another
.subckt outer A B
.subckt inner A B
c1 A B 1f
.ends inner
.ends outer
