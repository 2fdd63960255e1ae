MILAN edge and rejection after trim

.include ../spice/milan_ladder.spice
.include ../spice/milan_core.spice
.include milan_fixture.inc

vsig sig 0 dc 0 ac 1

.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
.include trim.inc

* RESPONSE
ac dec 100 1 200
let gain = mag(v(outp) - v(outn))
meas ac gain10 find gain at=10
let rel = db(gain / gain10)
meas ac f3db_hz when rel=-3 fall=1
let gain10_db = db(gain10)
print gain10_db
wrdata response.txt gain
set gain10 = "$&gain10"

* MAINS BAND
ac lin 21 59 61
let gain = mag(v(outp) - v(outn))
meas ac gain60 find gain at=60
meas ac band_peak max gain from=59 to=61
let rej60_db = db($gain10 / gain60)
let rej59_61_db = db($gain10 / band_peak)
print rej60_db rej59_61_db
.endc
.end
