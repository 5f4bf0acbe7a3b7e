* no .subckt of cellx
.subckt celly CLK Q VDD VSS
.ends
