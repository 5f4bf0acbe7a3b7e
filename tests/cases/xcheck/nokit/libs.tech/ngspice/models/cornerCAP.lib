* no typical section
.LIB cap_bcs
.param cap_carea = 1.35E-15
.ENDL cap_bcs
