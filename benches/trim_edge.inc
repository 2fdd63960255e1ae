* EDGE OF trim_code AT 27 C
* The edge reads nothing below 10 Hz, and this grid holds the row sweep's points from there.
.include trim_pins.inc
ac dec 100 10 200
let trim_gain = mag(v(outp) - v(outn))
meas ac trim_ref find trim_gain at=10
let trim_rel = db(trim_gain / trim_ref)
meas ac trim_edge when trim_rel=-3 fall=1
echo "trim code $trim_code, edge $&trim_edge Hz"
