* cellx: VDD and VSS in the other order
.subckt cellx CLK Q VSS VDD
XM1 Q CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
