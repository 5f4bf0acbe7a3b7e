* cellx: one port more than the table
.subckt cellx CLK Q VDD VSS VNB
.ends
