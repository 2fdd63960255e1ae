milan_seq co-simulation smoke test
.param vddd=1.2
.csparam vddd={vddd}
.include ../spice/milan_seq_dig.spice

* SUPPLY AND STIMULUS
Vvddd vddd 0 {vddd}
Ven en 0 PWL(0 0 10.6m 0 10.6002m {vddd} 200m {vddd} 200.0002m 0 230.3m 0 230.3002m {vddd})
Vclk clk 0 PULSE(0 {vddd} 0.25m 200n 200n 0.4998m 1m)

* SEQUENCER WITH LEVEL-SHIFTER LOADS
xseq vddd 0 en clk en_a hold_cm_n hold_dm_n ready milan_seq_dig
Cen_a en_a 0 10f
Chold_cm hold_cm_n 0 10f
Chold_dm hold_dm_n 0 10f
Cready ready 0 10f

.control
set num_threads=1
save v(en) v(en_a) v(hold_cm_n) v(hold_dm_n) v(ready)
tran 10u 250m

* Every measure starts from an out-of-range value, so one that finds no
* crossing keeps it and counts as a failure.
let half = vddd / 2
let t_on = -1
let t_off = -1
let t_again = -1
let t_en_a = -1
let t_hold_cm = -1
let t_hold_dm = -1
let t_ready = -1
let t_en_a_off = -1
let t_hold_cm_off = -1
let t_hold_dm_off = -1
let t_ready_off = -1
let t_en_a_again = -1

* RESET STATE BEFORE EN
meas tran idle_en_a find v(en_a) at=5m
meas tran idle_hold_cm find v(hold_cm_n) at=5m
meas tran idle_hold_dm find v(hold_dm_n) at=5m
meas tran idle_ready find v(ready) at=5m

* WAKE-UP
meas tran t_on when v(en)=half rise=1
meas tran t_en_a when v(en_a)=half rise=1
meas tran t_hold_cm when v(hold_cm_n)=half rise=1
meas tran t_hold_dm when v(hold_dm_n)=half rise=1
meas tran t_ready when v(ready)=half rise=1

* POWER-DOWN
meas tran t_off when v(en)=half fall=1
meas tran t_en_a_off when v(en_a)=half fall=1
meas tran t_hold_cm_off when v(hold_cm_n)=half fall=1 td=150m
meas tran t_hold_dm_off when v(hold_dm_n)=half fall=1 td=150m
meas tran t_ready_off when v(ready)=half fall=1

* SECOND WAKE-UP
meas tran t_again when v(en)=half rise=2
meas tran t_en_a_again when v(en_a)=half rise=2

let en_a_ms = (t_en_a - t_on) * 1e3
let hold_cm_ms = (t_hold_cm - t_on) * 1e3
let hold_dm_ms = (t_hold_dm - t_on) * 1e3
let ready_ms = (t_ready - t_on) * 1e3
let en_a_off_us = (t_en_a_off - t_off) * 1e6
let hold_cm_off_us = (t_hold_cm_off - t_off) * 1e6
let hold_dm_off_us = (t_hold_dm_off - t_off) * 1e6
let ready_off_us = (t_ready_off - t_off) * 1e6
let en_a_again_ms = (t_en_a_again - t_again) * 1e3

* CHECKS
let failures = 0
let failures = failures + (idle_en_a gt half) + (idle_ready gt half)
let failures = failures + (idle_hold_cm gt half) + (idle_hold_dm gt half)
let failures = failures + (en_a_ms le 0) + (en_a_ms gt 2)
let failures = failures + (hold_cm_ms lt 31) + (hold_cm_ms gt 32)
let failures = failures + (hold_dm_ms lt 46) + (hold_dm_ms gt 47)
let failures = failures + (ready_ms lt 121) + (ready_ms gt 122)
let failures = failures + (en_a_off_us le 0) + (en_a_off_us gt 1)
let failures = failures + (hold_cm_off_us le 0) + (hold_cm_off_us gt 1)
let failures = failures + (hold_dm_off_us le 0) + (hold_dm_off_us gt 1)
let failures = failures + (ready_off_us le 0) + (ready_off_us gt 1)
let failures = failures + (en_a_again_ms le 0) + (en_a_again_ms gt 2)

echo "en_a_ms = $&en_a_ms"
echo "hold_cm_ms = $&hold_cm_ms"
echo "hold_dm_ms = $&hold_dm_ms"
echo "ready_ms = $&ready_ms"
echo "en_a_off_us = $&en_a_off_us"
echo "hold_cm_off_us = $&hold_cm_off_us"
echo "hold_dm_off_us = $&hold_dm_off_us"
echo "ready_off_us = $&ready_off_us"
echo "en_a_again_ms = $&en_a_again_ms"
echo "failures = $&failures"

if failures gt 0
  quit 1
end
quit 0
.endc
.end
