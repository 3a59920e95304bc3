* a control block without its .endc
c1 a b 1f
.control
op
