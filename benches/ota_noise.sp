milan_ota output current noise against 4kT Gm

* BIAS
* Ideal 10 nA into a vbp diode drawn as in milan_bias.
vsup vdd 0 {vdd}
iref vbp 0 10n
xrefp1 vbp vbp refp_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp2 refp_1 vbp refp_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp3 refp_2 vbp refp_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp4 refp_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUTS
vcm vcm 0 {vcm}
vinp inap vcm dc 0 ac 0.5
vinn inan vcm dc 0 ac -0.5

* OTA INTO A DIFFERENTIAL SHORT
* The short between the outputs carries half the difference of the two side currents, and
* leaves the common mode to the CMFB loop, so the output sources carry what the sinks do.
xdut vdd 0 inap inan vcm vcm outp outn vcm vbp 0 milan_ota
vshort outp outn 0
hsense sense 0 vshort 1

* Temperature in force, for kT
btemp celsius 0 v=temper

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

op
let kt = 1.380649e-23 * (v(celsius) + 273.15)
set ktvalue = "$&kt"

ac dec 10 1 100
meas ac short10 find i(vshort) at=10
let gm = 2 * short10
let gm_ns = gm * 1e9
set gmvalue = "$&gm"
echo "gm_ns = $&gm_ns"

* One side's current noise is twice the short's. Points fall at 0.1 Hz times 10^(k/20).
noise v(sense) vinp dec 20 100m 10k
setplot noise1
let factor = 2 * onoise_spectrum^2 / (4 * $ktvalue * $gmvalue)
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

* shares of the output noise at 10 Hz by device group
noise v(sense) vinp dec 1 10 10 1
setplot noise3
let total = onoise_spectrum^2
let inputs = onoise_n.xdut.xma1p.nsg13_lv_pmos^2 + onoise_n.xdut.xma1n.nsg13_lv_pmos^2 + onoise_n.xdut.xma2p.nsg13_lv_pmos^2 + onoise_n.xdut.xma2n.nsg13_lv_pmos^2
let inputs = inputs + onoise_n.xdut.xmb1p.nsg13_lv_pmos^2 + onoise_n.xdut.xmb1n.nsg13_lv_pmos^2 + onoise_n.xdut.xmb2p.nsg13_lv_pmos^2 + onoise_n.xdut.xmb2n.nsg13_lv_pmos^2
let tails = onoise_n.xdut.xmta11.nsg13_lv_pmos^2 + onoise_n.xdut.xmta12.nsg13_lv_pmos^2 + onoise_n.xdut.xmta13.nsg13_lv_pmos^2 + onoise_n.xdut.xmta14.nsg13_lv_pmos^2
let tails = tails + onoise_n.xdut.xmta21.nsg13_lv_pmos^2 + onoise_n.xdut.xmta22.nsg13_lv_pmos^2 + onoise_n.xdut.xmta23.nsg13_lv_pmos^2 + onoise_n.xdut.xmta24.nsg13_lv_pmos^2
let tails = tails + onoise_n.xdut.xmtb11.nsg13_lv_pmos^2 + onoise_n.xdut.xmtb12.nsg13_lv_pmos^2 + onoise_n.xdut.xmtb13.nsg13_lv_pmos^2 + onoise_n.xdut.xmtb14.nsg13_lv_pmos^2
let tails = tails + onoise_n.xdut.xmtb21.nsg13_lv_pmos^2 + onoise_n.xdut.xmtb22.nsg13_lv_pmos^2 + onoise_n.xdut.xmtb23.nsg13_lv_pmos^2 + onoise_n.xdut.xmtb24.nsg13_lv_pmos^2
let subtract = onoise_n.xdut.xmur1.nsg13_lv_pmos^2 + onoise_n.xdut.xmur2.nsg13_lv_pmos^2 + onoise_n.xdut.xmur3.nsg13_lv_pmos^2 + onoise_n.xdut.xmur4.nsg13_lv_pmos^2
let subtract = subtract + onoise_n.xdut.xmud1.nsg13_lv_nmos^2 + onoise_n.xdut.xmud2.nsg13_lv_nmos^2 + onoise_n.xdut.xmud3.nsg13_lv_nmos^2 + onoise_n.xdut.xmud4.nsg13_lv_nmos^2
let subtract = subtract + onoise_n.xdut.xmud5.nsg13_lv_nmos^2 + onoise_n.xdut.xmud6.nsg13_lv_nmos^2 + onoise_n.xdut.xmud7.nsg13_lv_nmos^2 + onoise_n.xdut.xmud8.nsg13_lv_nmos^2
let subtract = subtract + onoise_n.xdut.xmup1.nsg13_lv_nmos^2 + onoise_n.xdut.xmup2.nsg13_lv_nmos^2 + onoise_n.xdut.xmup3.nsg13_lv_nmos^2 + onoise_n.xdut.xmup4.nsg13_lv_nmos^2
let subtract = subtract + onoise_n.xdut.xmup5.nsg13_lv_nmos^2 + onoise_n.xdut.xmup6.nsg13_lv_nmos^2 + onoise_n.xdut.xmup7.nsg13_lv_nmos^2 + onoise_n.xdut.xmup8.nsg13_lv_nmos^2
let subtract = subtract + onoise_n.xdut.xmun1.nsg13_lv_nmos^2 + onoise_n.xdut.xmun2.nsg13_lv_nmos^2 + onoise_n.xdut.xmun3.nsg13_lv_nmos^2 + onoise_n.xdut.xmun4.nsg13_lv_nmos^2
let subtract = subtract + onoise_n.xdut.xmun5.nsg13_lv_nmos^2 + onoise_n.xdut.xmun6.nsg13_lv_nmos^2 + onoise_n.xdut.xmun7.nsg13_lv_nmos^2 + onoise_n.xdut.xmun8.nsg13_lv_nmos^2
let cascodes = onoise_n.xdut.xmkp.nsg13_lv_pmos^2 + onoise_n.xdut.xmkn.nsg13_lv_pmos^2
let dividers = onoise_n.xdut.xmdp1.nsg13_lv_nmos^2 + onoise_n.xdut.xmdp2.nsg13_lv_nmos^2 + onoise_n.xdut.xmdp3.nsg13_lv_nmos^2 + onoise_n.xdut.xmdp4.nsg13_lv_nmos^2
let dividers = dividers + onoise_n.xdut.xmdp5.nsg13_lv_nmos^2 + onoise_n.xdut.xmdp6.nsg13_lv_nmos^2 + onoise_n.xdut.xmdp7.nsg13_lv_nmos^2 + onoise_n.xdut.xmdp8.nsg13_lv_nmos^2
let dividers = dividers + onoise_n.xdut.xmdn1.nsg13_lv_nmos^2 + onoise_n.xdut.xmdn2.nsg13_lv_nmos^2 + onoise_n.xdut.xmdn3.nsg13_lv_nmos^2 + onoise_n.xdut.xmdn4.nsg13_lv_nmos^2
let dividers = dividers + onoise_n.xdut.xmdn5.nsg13_lv_nmos^2 + onoise_n.xdut.xmdn6.nsg13_lv_nmos^2 + onoise_n.xdut.xmdn7.nsg13_lv_nmos^2 + onoise_n.xdut.xmdn8.nsg13_lv_nmos^2
let sinks = onoise_n.xdut.xmsp1.nsg13_lv_nmos^2 + onoise_n.xdut.xmsp2.nsg13_lv_nmos^2 + onoise_n.xdut.xmsp3.nsg13_lv_nmos^2 + onoise_n.xdut.xmsp4.nsg13_lv_nmos^2
let sinks = sinks + onoise_n.xdut.xmsp5.nsg13_lv_nmos^2 + onoise_n.xdut.xmsp6.nsg13_lv_nmos^2 + onoise_n.xdut.xmsp7.nsg13_lv_nmos^2 + onoise_n.xdut.xmsp8.nsg13_lv_nmos^2
let sinks = sinks + onoise_n.xdut.xmsn1.nsg13_lv_nmos^2 + onoise_n.xdut.xmsn2.nsg13_lv_nmos^2 + onoise_n.xdut.xmsn3.nsg13_lv_nmos^2 + onoise_n.xdut.xmsn4.nsg13_lv_nmos^2
let sinks = sinks + onoise_n.xdut.xmsn5.nsg13_lv_nmos^2 + onoise_n.xdut.xmsn6.nsg13_lv_nmos^2 + onoise_n.xdut.xmsn7.nsg13_lv_nmos^2 + onoise_n.xdut.xmsn8.nsg13_lv_nmos^2
let sources = onoise_n.xdut.xmop1.nsg13_lv_pmos^2 + onoise_n.xdut.xmop2.nsg13_lv_pmos^2 + onoise_n.xdut.xmop3.nsg13_lv_pmos^2 + onoise_n.xdut.xmop4.nsg13_lv_pmos^2
let sources = sources + onoise_n.xdut.xmop5.nsg13_lv_pmos^2 + onoise_n.xdut.xmop6.nsg13_lv_pmos^2 + onoise_n.xdut.xmop7.nsg13_lv_pmos^2 + onoise_n.xdut.xmop8.nsg13_lv_pmos^2
let sources = sources + onoise_n.xdut.xmon1.nsg13_lv_pmos^2 + onoise_n.xdut.xmon2.nsg13_lv_pmos^2 + onoise_n.xdut.xmon3.nsg13_lv_pmos^2 + onoise_n.xdut.xmon4.nsg13_lv_pmos^2
let sources = sources + onoise_n.xdut.xmon5.nsg13_lv_pmos^2 + onoise_n.xdut.xmon6.nsg13_lv_pmos^2 + onoise_n.xdut.xmon7.nsg13_lv_pmos^2 + onoise_n.xdut.xmon8.nsg13_lv_pmos^2
let cmfb = onoise_n.xdut.xmct11.nsg13_lv_pmos^2 + onoise_n.xdut.xmct12.nsg13_lv_pmos^2 + onoise_n.xdut.xmct13.nsg13_lv_pmos^2 + onoise_n.xdut.xmct14.nsg13_lv_pmos^2
let cmfb = cmfb + onoise_n.xdut.xmct21.nsg13_lv_pmos^2 + onoise_n.xdut.xmct22.nsg13_lv_pmos^2 + onoise_n.xdut.xmct23.nsg13_lv_pmos^2 + onoise_n.xdut.xmct24.nsg13_lv_pmos^2
let cmfb = cmfb + onoise_n.xdut.xmc1.nsg13_lv_pmos^2 + onoise_n.xdut.xmc2.nsg13_lv_pmos^2 + onoise_n.xdut.xmc3.nsg13_lv_pmos^2 + onoise_n.xdut.xmc4.nsg13_lv_pmos^2
let cmfb = cmfb + onoise_n.xdut.xmcd.nsg13_lv_nmos^2 + onoise_n.xdut.xmcm.nsg13_lv_nmos^2 + onoise_n.xdut.xmcp1.nsg13_lv_pmos^2 + onoise_n.xdut.xmcp2.nsg13_lv_pmos^2
let cmfb = cmfb + onoise_n.xdut.xmcp3.nsg13_lv_pmos^2 + onoise_n.xdut.xmcp4.nsg13_lv_pmos^2 + onoise_n.xdut.xmcp5.nsg13_lv_pmos^2 + onoise_n.xdut.xmcp6.nsg13_lv_pmos^2
let cmfb = cmfb + onoise_n.xdut.xmcp7.nsg13_lv_pmos^2 + onoise_n.xdut.xmcp8.nsg13_lv_pmos^2
let inputs_pct = 100 * inputs / total
let tails_pct = 100 * tails / total
let subtract_pct = 100 * subtract / total
let cascodes_pct = 100 * cascodes / total
let dividers_pct = 100 * dividers / total
let sinks_pct = 100 * sinks / total
let sources_pct = 100 * sources / total
let cmfb_pct = 100 * cmfb / total
let rest = total - inputs - tails - subtract - cascodes - dividers - sinks - sources - cmfb
let rest_pct = 100 * rest / total
echo "inputs_pct = $&inputs_pct"
echo "tails_pct = $&tails_pct"
echo "subtract_pct = $&subtract_pct"
echo "cascodes_pct = $&cascodes_pct"
echo "dividers_pct = $&dividers_pct"
echo "sinks_pct = $&sinks_pct"
echo "sources_pct = $&sources_pct"
echo "cmfb_pct = $&cmfb_pct"
echo "rest_pct = $&rest_pct"
.endc
.end
