* a deck that ngspice cannot read: its device has no model
M1 d g s b nomodel w=1u l=1u
V1 d 0 1
.control
op
print v(d)
.endc
.end
