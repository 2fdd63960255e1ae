MILAN power-down current, enable low and both holds active

.include ../spice/milan_ladder.spice
.include ../spice/milan_core.spice
.include milan_fixture.inc

vsig sig 0 dc 0 ac 1

.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
.include trim.inc

* The code is chosen with enable high, as the sequencer holds it, and then enable is dropped.
* The operating point in power-down may come from the transient fallback, so the current is read
* from 10 ms on, when every clamped node has settled.
alter ven dc = 0
alter vhcm dc = 0
alter vhdm dc = 0
tran 20u 30m 0 50u
meas tran ipd_core avg i(vdd) from=10m to=30m
meas tran ipd_logic avg i(vddd) from=10m to=30m
meas tran ipd_vcm avg i(vcm) from=10m to=30m
let ipd_na = (abs(ipd_core) + abs(ipd_logic) + abs(ipd_vcm)) * 1e9
print ipd_na
.endc
.end
