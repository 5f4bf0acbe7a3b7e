@TITLE@
.lib models/cornerMOSlv.lib mos_@PROCESS@
.lib models/cornerCAP.lib cap_@CAP@
.option seed=1 
.temp @TEMP@
@PARAMS@
.include cells.spice
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} fin=1e9 cload=10f edge=30p flo=1e9 fhi=12e9
.control
set num_threads = 1
set lo = "$&flo"
set hi = "$&fhi"
set steps = 7
set outside = 0
.endc
.end
