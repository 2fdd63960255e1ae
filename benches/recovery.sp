MILAN recovery from a vdd interruption, a vdd dip and an input overload while enabled

.include ../spice/milan_ladder.spice
.include ../spice/milan_core.spice
.include milan_fixture.inc

vsig sig 0 dc 10m ac 1

.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
.include trim.inc

* SETTLED OUTPUT
* The DC solution of the trimmed core with the same 10 mV input is the reference.
op
let settled = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2
let settled_mv = settled * 1e3
let outcm_mv = (outcm - v(vcm)) * 1e3
print settled_mv outcm_mv
set settled = "$&settled"
let supply = @vdd[dc]
set supply = "$&supply"

* Each event starts 20 ms into the run and the error is read against the settled output until
* 120 ms (the overload 300 ms) after it ends. The recovery time is from the event's end to the
* last point where the error exceeds 0.5 mV, and 0 where it never does; the error at the end
* of the run shows whether the output settled within the run.

* VDD INTERRUPTION
* vdd falls to 0 V in 100 us, stays there for 1 ms and returns in 100 us; en stays high
* throughout. At the default reltol the step failed as vdd fell, so both supply events run at
* 1e-4. The peak is the largest error once vdd is back.
option reltol=1e-4
alter @vdd[pwl] = [ 0 $supply 20m $supply 20.1m 0 21.1m 0 21.2m $supply ]
tran 50u 141.2m 0 100u
let error = abs(v(outp) - v(outn) - $settled)
let after = time ge 21.2m
let late = error * after
let over = time * (late gt 0.5m)
let dropout_peak_mv = vecmax(late) * 1e3
let dropout_recovery_ms = abs(vecmax(over) - 21.2m) * (vecmax(over) gt 0) * 1e3
let dropout_outcm_min_v = vecmin((v(outp) + v(outn)) / 2)
let dropout_end_error_mv = error[length(error) - 1] * 1e3
print dropout_peak_mv dropout_recovery_ms dropout_outcm_min_v dropout_end_error_mv

* VDD DIP
* vdd falls to 0.6 V for 1 ms, with the same edges.
alter @vdd[pwl] = [ 0 $supply 20m $supply 20.1m 0.6 21.1m 0.6 21.2m $supply ]
tran 50u 141.2m 0 100u
let error = abs(v(outp) - v(outn) - $settled)
let after = time ge 21.2m
let over = time * ((error * after) gt 0.5m)
let dip_peak_mv = vecmax(error) * 1e3
let dip_recovery_ms = abs(vecmax(over) - 21.2m) * (vecmax(over) gt 0) * 1e3
let dip_end_error_mv = error[length(error) - 1] * 1e3
print dip_peak_mv dip_recovery_ms dip_end_error_mv

* INPUT OVERLOAD
* 500 mV differential for 10 ms, ten times the input range at the edge, then back to 10 mV.
option reltol=1e-3
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vsig[pwl] = [ 0 10m 20m 10m 20.01m 0.5 30.01m 0.5 30.02m 10m ]
tran 50u 330.02m 0 100u
let error = abs(v(outp) - v(outn) - $settled)
let after = time ge 30.02m
let over = time * ((error * after) gt 0.5m)
let overload_recovery_ms = abs(vecmax(over) - 30.02m) * (vecmax(over) gt 0) * 1e3
let overload_end_error_mv = error[length(error) - 1] * 1e3
print overload_recovery_ms overload_end_error_mv
.endc
.end
