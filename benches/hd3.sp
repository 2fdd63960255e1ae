MILAN third harmonic at 10 Hz after trim

.include ../spice/milan_ladder.spice
.include ../spice/milan_core.spice
.include milan_fixture.inc

* 20 mVpp differential first, then 30 mVpp
vsig sig 0 dc 0 ac 1 sin(0 10m 10)

.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
.include trim.inc

* Two periods from 0.25 s are analysed by the post script, after 2.5 periods of settling.
tran 20u 0.45 0 20u
let vo = v(outp) - v(outn)
wrdata hd3_20.txt vo
alter @vsig[sin] = [ 0 15m 10 ]
tran 20u 0.45 0 20u
let vo = v(outp) - v(outn)
wrdata hd3_30.txt vo
.endc
.end
