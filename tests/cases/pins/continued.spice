* cellx: ports over two lines, then a parameter
.subckt cellx CLK Q
+ VDD VSS k=2
XM1 Q CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
