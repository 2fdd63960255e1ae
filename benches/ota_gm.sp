milan_ota transconductance, gain, supply current and headroom

* BIAS
* Ideal 10 nA into a vbp diode drawn as in milan_bias.
vsup vdd 0 {vdd}
vsupload vddload 0 {vdd}
iref vbp 0 10n
xrefp1 vbp vbp refp_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp2 refp_1 vbp refp_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp3 refp_2 vbp refp_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefp4 refp_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUTS
* Pair A sits cm_offset above vcm, as OTA1's does when the source is off centre. The corners
* leave it at 0; signoff's own .param lines follow the deck's and so override it.
.param cm_offset=0
vcm vcm 0 {vcm}
vinp inap vcm dc {cm_offset} ac 0.5
vinn inan vcm dc {cm_offset} ac -0.5

* OTA INTO A DIFFERENTIAL SHORT
xshort vdd 0 inap inan vcm vcm outsp outsn vcm vbp 0 milan_ota
vshort outsp outsn 0

* OTA INTO THE SMALLEST LADDER LOAD
* The cell holds 25 pF a side; n5 adds 0.6 pF and the 2 pF output load.
xload vddload 0 inap inan vcm vcm outlp outln vcm vbp 0 milan_ota
cloadp outlp 0 2.6p
cloadn outln 0 2.6p

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* Headroom at the operating point: the drain-side device of each tail stack and of each
* subtracting stack, VDS against its VDSsat
op
let margin = 1
let next = v(xload.mta1_1) - v(xload.taila1) - @n.xload.xmta11.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(xload.mta2_1) - v(xload.taila2) - @n.xload.xmta21.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(xload.mtb1_1) - v(xload.tailb1) - @n.xload.xmtb11.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(xload.mtb2_1) - v(xload.tailb2) - @n.xload.xmtb21.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(xload.mct1_1) - v(xload.ct1) - @n.xload.xmct11.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(xload.mct2_1) - v(xload.ct2) - @n.xload.xmct21.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let tail_margin_mv = margin * 1e3
let margin = 1
let next = v(xload.pdp) - v(xload.mup_1) - @n.xload.xmup1.nsg13_lv_nmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(xload.pdn) - v(xload.mun_1) - @n.xload.xmun1.nsg13_lv_nmos[vdss]
let margin = (next lt margin) ? next : margin
let subtract_margin_mv = margin * 1e3
let outcm_mv = ((v(outlp) + v(outln)) / 2 - v(vcm)) * 1e3
let sink_na = @n.xload.xmsp1.nsg13_lv_nmos[ids] * 1e9
echo "tail_margin_mv = $&tail_margin_mv"
echo "subtract_margin_mv = $&subtract_margin_mv"
echo "outcm_mv = $&outcm_mv"
echo "sink_na = $&sink_na"

* transconductance and gain
ac dec 10 1m 100
meas ac short1 find i(vshort) at=1
let gm_ns = 2 * short1 * 1e9
let gainvec = db(v(outlp) - v(outln))
meas ac gain_db find gainvec at=1m
let ro_gohm = 10^(gain_db/20) / gm_ns
echo "gm_ns = $&gm_ns"
echo "gain_db = $&gain_db"
echo "ro_gohm = $&ro_gohm"

* supply current from a transient
tran 100u 5m
meas tran iddavg avg i(vsupload) from=2m to=5m
let idd_na = -iddavg * 1e9
echo "idd_na = $&idd_na"
.endc
.end
