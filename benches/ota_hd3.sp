milan_ota third harmonic of one input pair at 10 mV peak and 10 Hz

* BIAS
* Ideal 10 nA into a vbp diode drawn as in milan_bias.
vsup vdd 0 {vdd}
iref vbp 0 10n
xrefp1 vbp vbp refp_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp2 refp_1 vbp refp_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp3 refp_2 vbp refp_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp4 refp_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUTS
* Pair A sees 10 mV peak differential, pair B rests at vcm.
vcm vcm 0 {vcm}
vinp inap vcm sin(0 5m 10)
vinn inan vcm sin(0 -5m 10)

* OTA INTO A DIFFERENTIAL SHORT
xdut vdd 0 inap inan vcm vcm outp outn vcm vbp 0 milan_ota
vshort outp outn 0

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* Two periods settle, the third is analysed.
tran 20u 300m 200m 20u
linearize
let iout = i(vshort)
let phase = 2 * pi * 10 * (time - 200m)
let c1 = mean(iout * cos(phase))
let s1 = mean(iout * sin(phase))
let c3 = mean(iout * cos(3 * phase))
let s3 = mean(iout * sin(3 * phase))
let hd3_dbc = 10 * log10((c3^2 + s3^2) / (c1^2 + s1^2))
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
