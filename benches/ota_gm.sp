milan_ota transconductance, gain, supply current and tail headroom

* BIAS
* Ideal 10 nA into the two reference diodes of the bias interface.
vsup vdd 0 {vdd}
vsupload vddload 0 {vdd}
iref vbp 0 10n
xrefp vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
iren vdd vbn 10n
xrefn vbn vbn 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUTS
* Pair A sits cm_offset above vcm, as OTA1's does when the source is off centre. The corners
* leave it at 0; signoff's own .param lines follow the deck's and so override it.
.param cm_offset=0
vcm vcm 0 {vcm}
vinp inap vcm dc {cm_offset} ac 0.5
vinn inan vcm dc {cm_offset} ac -0.5

* OTA INTO A SHORT
xshort vdd 0 inap inan vcm vcm outsp outsn vcm vbp vbn milan_ota
vshortp outsp vcm 0
vshortn outsn vcm 0

* OTA INTO THE SMALLEST LADDER LOAD
* The cell holds 25 pF a side; n5 adds 0.6 pF and the 2 pF output load.
xload vddload 0 inap inan vcm vcm outlp outln vcm vbp vbn milan_ota
cloadp outlp 0 2.6p
cloadn outln 0 2.6p

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* tail headroom at the operating point
op
let margin = 1
let next = v(vddload) - v(xload.taila1) - @n.xload.xmta11.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(vddload) - v(xload.taila2) - @n.xload.xmta21.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(vddload) - v(xload.tailb1) - @n.xload.xmtb11.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(vddload) - v(xload.tailb2) - @n.xload.xmtb21.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(vddload) - v(xload.ct1) - @n.xload.xmct1.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let next = v(vddload) - v(xload.ct2) - @n.xload.xmct2.nsg13_lv_pmos[vdss]
let margin = (next lt margin) ? next : margin
let tail_margin_mv = margin * 1e3
let outcm_mv = ((v(outlp) + v(outln)) / 2 - v(vcm)) * 1e3
echo "tail_margin_mv = $&tail_margin_mv"
echo "outcm_mv = $&outcm_mv"

* transconductance and gain
ac dec 10 1m 100
meas ac shortp find i(vshortp) at=1
let gm_ns = 2 * shortp * 1e9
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
