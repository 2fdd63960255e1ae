milan_ota output current noise against 4kT Gm

* BIAS
vsup vdd 0 {vdd}
iref vbp 0 10n
xrefp vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
iren vdd vbn 10n
xrefn vbn vbn 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUTS
vcm vcm 0 {vcm}
vinp inap vcm dc 0 ac 0.5
vinn inan vcm dc 0 ac -0.5

* OTA INTO A SHORT
xdut vdd 0 inap inan vcm vcm outp outn vcm vbp vbn milan_ota
vshortp outp vcm 0
vshortn outn vcm 0

* Output currents as voltages across 1 ohm. Their difference drops the common-mode noise
* of the CMFB amplifier, which the ladder never sees.
hsensep sensep 0 vshortp 1
hsensen sensen 0 vshortn 1

* Temperature in force, for kT
btemp celsius 0 v=temper

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

op
let kt = 1.380649e-23 * (v(celsius) + 273.15)
set ktvalue = "$&kt"

ac dec 10 1 100
meas ac shortp find i(vshortp) at=10
let gm = 2 * shortp
let gm_ns = gm * 1e9
set gmvalue = "$&gm"
echo "gm_ns = $&gm_ns"

* The difference of the two side currents carries twice the noise of one side, so half of its
* density is the per-side figure. Points fall at 0.1 Hz times 10^(k/20).
noise v(sensep, sensen) vinp dec 20 100m 10k
setplot noise1
let factor = onoise_spectrum^2 / 2 / (4 * $ktvalue * $gmvalue)
let noise_factor = factor[40]
let noise_factor_white = factor[100]
echo "noise_factor = $&noise_factor"
echo "noise_factor_white = $&noise_factor_white"

* flicker corner where the factor falls to twice its white value
let corner_level = 2 * noise_factor_white
let k = 0
let flicker_corner_hz = frequency[0]
while k < length(factor)
  if factor[k] > corner_level
    let flicker_corner_hz = frequency[k]
  end
  let k = k + 1
end
echo "flicker_corner_hz = $&flicker_corner_hz"
print frequency[20] factor[20] frequency[40] factor[40] frequency[60] factor[60] frequency[80] factor[80] frequency[100] factor[100]
.endc
.end
