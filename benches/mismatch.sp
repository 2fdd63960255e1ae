MILAN edge and rejection over 0 to 70 C with the code trimmed at 27 C

.include ../spice/milan_ladder.spice
.include ../spice/milan_core.spice
.include milan_fixture.inc

vsig sig 0 dc 0 ac 1

.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
.include trim.inc

* CODES TO SPARE
let trim_spare_low = $trim_code
let trim_spare_high = 15 - $trim_code
let trim_spare = min(trim_spare_low, trim_spare_high)
print trim_spare_low trim_spare_high trim_spare

* CODE HELD OVER TEMPERATURE
foreach degrees 0 27 70
  option temp=$degrees

  * RESPONSE
  ac dec 100 1 200
  let gain = mag(v(outp) - v(outn))
  meas ac gain10 find gain at=10
  let rel = db(gain / gain10)
  meas ac f3db_hz when rel=-3 fall=1
  set edge_$degrees = "$&f3db_hz"
  set gain10 = "$&gain10"

  * MAINS BAND
  ac lin 21 59 61
  let gain = mag(v(outp) - v(outn))
  meas ac gain60 find gain at=60
  let rej60_db = db($gain10 / gain60)
  print rej60_db
end

* DRIFT
echo "f3db_0c_hz = $edge_0"
echo "f3db_27c_hz = $edge_27"
echo "f3db_70c_hz = $edge_70"
compose edges values $edge_0 $edge_27 $edge_70
let drift_pct = (vecmax(edges) - vecmin(edges)) / $edge_27 * 100
print drift_pct
.endc
.end
