* tspc_div2 frozen for the time-step guard of tests/test_benches.tcl: the schematic that
* cells/tspc_div2/netlist.tcl generated at commit e7153d5, kept as it was so that the guard's point stays put
.subckt tspc_div2 CLK Q VDD VSS VNB VPB
XMclk_inv1_p ck1 CLK VDD VPB sg13_lv_pmos w=0.6u l=0.13u ng=1
XMclk_inv1_n ck1 CLK VSS VNB sg13_lv_nmos w=0.3u l=0.13u ng=1
XMclk_inv2_p ck ck1 VDD VPB sg13_lv_pmos w=1.5u l=0.13u ng=1
XMclk_inv2_n ck ck1 VSS VNB sg13_lv_nmos w=0.75u l=0.13u ng=1
XMs1_data_p a qb VDD VPB sg13_lv_pmos w=1u l=0.13u ng=1
XMs1_clock_p x ck a VPB sg13_lv_pmos w=1u l=0.25u ng=1
XMs1_data_n x qb VSS VNB sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs2_precharge_p y ck VDD VPB sg13_lv_pmos w=1u l=0.13u ng=1
XMs2_evaluate_n y x b VNB sg13_lv_nmos w=1u l=0.13u ng=1
XMs2_clock_n b ck VSS VNB sg13_lv_nmos w=1u l=0.13u ng=1
XMs3_pullup_p qb y VDD VPB sg13_lv_pmos w=1.5u l=0.25u ng=1
XMs3_clock_n qb ck c VNB sg13_lv_nmos w=0.6u l=0.13u ng=1
XMs3_pulldown_n c y VSS VNB sg13_lv_nmos w=0.6u l=0.13u ng=1
XMout_inv1_p q1 qb VDD VPB sg13_lv_pmos w=0.9u l=0.13u ng=1
XMout_inv1_n q1 qb VSS VNB sg13_lv_nmos w=0.65u l=0.13u ng=1
XMout_inv2_p Q q1 VDD VPB sg13_lv_pmos w=3u l=0.13u ng=1
XMout_inv2_n Q q1 VSS VNB sg13_lv_nmos w=0.75u l=0.13u ng=1
.ends
