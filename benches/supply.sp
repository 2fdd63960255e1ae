MILAN active supply current after trim

.include ../spice/milan_ladder.spice
.include ../spice/milan_core.spice
.include milan_fixture.inc

vsig sig 0 dc 0 ac 1

.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
.include trim.inc

* Current of vdd, vddd and vcm together, averaged from 10 ms on.
tran 20u 30m 0 50u
meas tran idd_core avg i(vdd) from=10m to=30m
meas tran idd_logic avg i(vddd) from=10m to=30m
meas tran idd_vcm avg i(vcm) from=10m to=30m
let idd_ua = (abs(idd_core) + abs(idd_logic) + abs(idd_vcm)) * 1e6
print idd_ua
.endc
.end
