* lone ptap
.subckt lone B
.ends lone
