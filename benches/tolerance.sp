MILAN 10 Hz tone beside a large 60 Hz tone after trim

.include ../spice/milan_ladder.spice
.include ../spice/milan_core.spice
.include milan_fixture.inc

* 20 mVpp differential at 10 Hz in series with a60 (Vpp differential) at 60 Hz
.param a60=50m
vsig sig mains dc 0 ac 1 sin(0 10m 10)
vmains mains 0 dc 0 sin(0 {a60/2} 60)

.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
.include trim.inc

* REFERENCE GAIN AT 10 HZ
ac lin 3 9 11
let gain = mag(v(outp) - v(outn))
wrdata tolerance_ac.txt gain

* TONES
* The post script reads the 0.1 s period from 0.3 s. At 50 mVpp the 60 Hz output still moved by
* 0.1 dB in the period from 0.25 s, and a largest step of 100 us moved the 40 Hz product at
* 300 mVpp by 1.5 dB, so neither is shortened further.
save sig outp outn
tran 20u 0.4 0 20u
let vo = v(outp) - v(outn)
wrdata tolerance_tran.txt v(sig) vo
.endc
.end
