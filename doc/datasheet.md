# MILAN datasheet

MILAN is a hard macro for a wearable EEG headband chip on IHP SG13G2 at 1.2 V. It is a fully
differential fifth-order Gm-C elliptic low-pass filter with a transmission zero at 60 Hz. It
passes EEG to 40 Hz with its -3 dB edge trimmed to 45 Hz, rejects 60 Hz mains by at least
30 dB, draws under 0.5 uA while recording and under 50 nA in power-down, and wakes to a defined
state through its own sequencer, clocked at 1 kHz.

The filter is an LC ladder whose two inductors are gyrators. Every state node takes exactly two
differential signals, so one differential-difference OTA (milan_ota, two PMOS weak-inversion
input pairs summed into one output) drives each node. Five identical OTAs at about 20 nS make
the filter, each with its own CMFB amplifier and 25 pF of MIM capacitance a side. A current
reference with a 4-bit trim (milan_bias) sets every OTA's Gm, so the edge is set by one code.

## Block diagram

```
            vcm (0.45 V)                                         trim[3:0]
             |                                                       |
 inp/inn --> OTA1 -> n1 --C2-- n3 --C4-- n5 ---------> outp/outn     milan_bias --> vbp
             ^  |      \     /  \     /  |                           ^ en_a
             |  v       OTA3      OTA5 <-+ (self: RL)                |
             L2: OTA2 (n1 - n3)   L4: OTA4 (n3 - n5)             milan_shift (vddd to vdd)
  milan_reset on every node pair: p,n to vcm (hold_cm, pd), p to n (hold_dm)  ^
                                                                 milan_seq (vddd, 1 kHz)
```

| Block | Function |
|---|---|
| milan_ota | differential-difference OTA, one per ladder node, drawn and extracted |
| milan_bias | trimmed current reference for vbp, with start-up and power-down clamps |
| milan_reset | reset switches of one node pair: both sides to vcm, and p to n |
| milan_shift | level shifter from vddd to vdd, one per control line |
| milan_seq | wake-up sequencer (SystemVerilog), 2-stage enable synchroniser and a 7-bit count |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | analog | 1.08 to 1.32 V |
| vddd | supply | digital | sequencer, trim pins and level-shifter inputs, 1.08 to 1.32 V, independent of vdd |
| vcm | input | analog | common mode, 0.45 V, draws leakage only |
| inp, inn | input | analog | from the instrumentation amplifier, common mode vcm within 50 mV |
| outp, outn | output | analog | filter node n5, common mode vcm |
| en | input | vddd | enable, asynchronous, low holds the sequencer in reset and the core in power-down |
| clk | input | vddd | 1 kHz |
| trim[3:0] | input | vddd | static current trim, change only while en is low |
| ready | output | vddd | high once the output has settled |

The outputs are the ladder's last node and its termination, with about 50 Mohm a side. They
must drive MOS gates only: at most 2 pF and 10 pA of leakage a side, and no resistive or
switched-capacitor input. A 1 Mohm load to common mode would take the gain to -34 dB.

The OTAs' output branches carry 0.75 nA, so the filter clips near 50 mVpp of differential input
at the edge and near 100 mVpp at 60 Hz. Mains pickup at the input must stay within that.

## Operating conditions

| Parameter | Range |
|---|---|
| vdd, vddd | 1.08 to 1.32 V each |
| Temperature | 0 to 70 C |
| Source | 10 kohm a side or less, common mode vcm within 50 mV |
| Load | 2 pF a side or less, MOS gates only |
| vddd | present whenever vdd is |
| vdd at en rising | within its range |
| vdd interruption while enabled | en cycled after vdd falls below 0.6 V |

vdd must be within its range before en rises. The sequencer runs from vddd and has no input
from the vdd domain, so it cannot see vdd fall: after an interruption ready stays high while
the output is still disturbed. The system must therefore cycle en (low, then high again) after
any event in which vdd falls below 0.6 V, and the macro then repeats its wake sequence. A dip
to 0.6 V needs no action.

The recovery bench (benches/recovery.sp) measures these cases on the trimmed core with a
10 mV differential DC input, en high and the holds released, against the core's DC solution
with the same code and input. Each supply event has 100 us edges and lasts 1 ms. Figures from
`make operating` of commit bf78e92 (2026-12-25), extracted OTA cells, schematic bias, switches
and ladder:

| Figure | tt | ss | ff |
|---|---|---|---|
| trim code | 7 | 11 | 3 |
| output common mode above vcm (mV) | 13.4 | 9.3 | 25.0 |
| vdd at 0 V for 1 ms: largest output error once vdd is back (mV) | 10.2 | 10.4 | 9.7 |
| vdd at 0 V for 1 ms: time until the output stays within 0.5 mV (ms) | 50.6 | 60.3 | 48.2 |
| vdd at 0 V for 1 ms: least output common mode (V) | 0.136 | 0.119 | 0.108 |
| vdd at 0.6 V for 1 ms: largest output error (mV) | 0.072 | 0.036 | 0.175 |
| 500 mV input for 10 ms: time until the output stays within 0.5 mV (ms) | 153.8 | 165.8 | 128.6 |

Times run from the end of the event. At ss the 10 mV input moves the bench's trim search to
code 11, where the ac bench with no input chooses 12, because the two codes lie 0.7 Hz either
side of 45 Hz there.

An interruption drops the output common mode far below vcm and the output to near zero. Once
vdd returns, the bias restarts and the ladder rings back to its value.

The output common mode sits above vcm by the CMFB amplifier's offset, at each corner as given
in the table (trimmed core, DC solution at the corner's temperature).

After an input overload the ladder's own ringing sets the recovery: with the highest pole Q of
6 near the edge, the output takes several times the 49 ms that the prototype needs to settle
within 5%. The bench drives 500 mV differential for 10 ms, ten times the input range at the
edge.

A top-level simulation of the macro that runs through power-down or a supply event needs a
limited time step. The whole-circuit benches use gear integration with the step capped at
50 us (5 us for the start-up), and the supply events above run at a reltol of 1e-4, because at
1e-3 the step failed while vdd fell.

## Trim

The code scales the reference current, and so every Gm, by 0.76 + 0.04 x code. It is chosen
once per part at 27 C as the code whose edge lies nearest 45 Hz, and held over temperature. Each
step moves the edge by 3 to 5%. The code chosen at each corner in the run below, for the
nominal part and across 30 mismatch samples:

<!-- trim: generated by doc/figures.py -->
From the clean-clone .ci/run of commit 59c9beb, 2026-12-25 16:40 to 17:00.

| Corner | Nominal part | Mismatch samples, least to greatest |
|---|---|---|
| tt, 1.2 V, 27 C | 7 | 4 to 11 |
| ss, 1.08 V, 0 C | 12 | 8 to 15 |
| ff, 1.32 V, 70 C | 3 | 1 to 7 |
<!-- end trim -->

![trim code by corner](trim.png)

## Wake sequence

en low holds every flop of milan_seq in reset, en_a low puts the bias and the OTAs in power-down,
and both holds keep every node pair at vcm. After en rises:

| Event | Clock edge after en | Time after en |
|---|---|---|
| en_a rises, bias and OTAs start | 2 | 1 to 2 ms |
| hold_cm_n rises, node pairs leave vcm | 32 | 31 to 32 ms |
| hold_dm_n rises, p and n of each node part | 47 | 46 to 47 ms |
| ready rises | 122 | 121 to 122 ms |

en falling clears every output without a clock, within 1 us. The bias reaches 2% of its
current within about 1.2 ms of en_a at every corner, so the 29 ms before hold_cm_n rises leave a
wide margin. The output settles within 0.5 mV of its final value before ready rises.

![wake transient](wake.png)

## Electrical characteristics

Every row of the specification, with its limit and its figure at each corner. tt is 1.2 V and
27 C, ss 1.08 V and 0 C, ff 1.32 V and 70 C. The edge and rejection rows run each corner at 0,
27 and 70 C, and the table gives the edge's range and the least rejection over the three. The mismatch row gives the least of 30
samples, each trimmed.

<!-- rows: generated by doc/figures.py -->
From the clean-clone .ci/run of commit 59c9beb, 2026-12-25 16:40 to 17:00.

| Row | Limit | Unit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| -3 dB edge relative to 10 Hz, after trim | 40 to 50 | Hz | 44.729 to 45.305 | 45.676 to 46.103 | 44.168 to 44.613 | transistors, extracted OTA |
| attenuation at 60 Hz relative to 10 Hz, after trim | at least 30 | dB | 43.625 | 43.822 | 43.554 | transistors, extracted OTA |
| attenuation at 60 Hz relative to 10 Hz across a fixed-seed .ac mismatch run, each sample trimmed | at least 30 | dB | 42.132 | 42.048 | 42.017 | transistors, extracted OTA |
| input-referred noise from 0.5 to 40 Hz by .noise | at most 40 | uVrms | 28.901 | 26.622 | 33.864 | transistors, extracted OTA |
| HD3 for a 20 mVpp differential input at 10 Hz | at most -50 | dBc | -72.29 | -69.5 | -69.23 | transistors, extracted OTA |
| active supply current | at most 1.5 | uA | 0.42328 |  |  | transistors, extracted OTA |
| current of the analog blocks with enable low | at most 50 | nA |  |  | 28.876 | transistors, extracted OTA |
| ready rises after enable, whole circuit | at most 150 | ms | 121.25 | 121.25 | 121.25 | transistors, extracted OTA |
| output error from its settled value when ready rises, 10 mV differential DC input | at most 0.5 | mV | 0.05433 | 0.1299 | 0.06153 | transistors, extracted OTA |
| least attenuation from 59 to 61 Hz relative to 10 Hz (stretch) | at least 40 | dB | 43.62 | 43.574 | 43.471 | transistors, extracted OTA |
| HD3 for a 30 mVpp differential input at 10 Hz (stretch) | at most -50 | dBc | -67.79 | -66.62 | -69.24 | transistors, extracted OTA |
| whole circuit after wake-up, 60 Hz tone rejected relative to 10 Hz tone | at least 30 | dB | 43.85 |  |  | transistors, extracted OTA |
| whole circuit after wake-up, 60 Hz tone rejected relative to 10 Hz tone | at least 30 | dB | 43.85 | 44.9 | 44.25 | transistors, extracted OTA |
| phase margin of every common-mode feedback loop | at least 60 | deg | 88.36 | 88.49 | 89.19 | transistors, extracted OTA |
| enable to bias current within 2% of its final value | at most 20 | ms | 0.8249 | 1.141 | 0.642 | transistors, extracted OTA |
| model against transistors on 60 Hz rejection, same corner and trim code | at most 3 | dB | 0.01584 | 0.03333 | 0.08064 | model and transistors |
| self-checking bench of the sequencer against its reference model | at most 0 | count | 0 |  |  | RTL and gates in Icarus |
| outputs unknown after reset, Icarus | at most 0 | count | 0 |  |  | RTL and gates in Icarus |
| worst setup or hold slack at the slow corner with 5% derate, routed sequencer | at least 0 | ns | 0.3051 |  |  | routed layout, OpenSTA |
| worst setup or hold slack at the fast corner with 5% derate, routed sequencer | at least 0 | ns | 0.1273 |  |  | routed layout, OpenSTA |
| routing and DRC violations of the routed sequencer | at most 0 | count | 0 |  |  | routed layout, OpenSTA |
<!-- end rows -->

## Model

A Python model of the ladder's state equations (Filter model) takes each OTA's Gm, output
conductance, node capacitances and input noise from simulations of milan_ota and milan_bias at
the corner, picks the trim code, and predicts edge, rejection and noise. The model bench then
trims the whole core, simulates it at its own code and compares the model at that code, and the
specification holds the two within 3 dB on 60 Hz rejection. Records too long for CI (1000 mismatch draws of Gm, the noise
spectrum by OTA, the trim code across temperature) come from the model and are
recorded in the Filter model note.

<!-- model: generated by doc/figures.py -->
From the clean-clone .ci/run of commit 59c9beb, 2026-12-25 16:40 to 17:00.

| Figure | tt model | tt transistors | ss model | ss transistors | ff model | ff transistors |
|---|---|---|---|---|---|---|
| trim code at 27 C | 7 | 7 | 11 | 12 | 3 | 3 |
| edge (Hz) | 44.771 | 44.774 | 45.688 | 45.672 | 44.638 | 44.621 |
| rejection at 60 Hz (dB) | 43.64 | 43.624 | 43.853 | 43.82 | 44.221 | 44.14 |
| noise 0.5 to 40 Hz (uVrms) | 28.92 | 28.9 | 26.64 | 26.62 | 33.78 | 33.86 |
| least rejection 59 to 61 Hz (dB) | 43.638 | 43.62 | 43.592 | 43.573 | 43.454 | 43.447 |
<!-- end model -->

![model against transistors](model.png)

## Physical

The OTA cell is drawn and extracted, and the other blocks are schematics. The drawn cell
measures 108.1 by 521.3 um (56,351 um2) with its four plates a side over the circuit, and holds
148 devices (740 MOS fingers) and 11 ports (`make gds` of commit 4f59e9d, 2026-12-25). Five such
cells, the ladder's own capacitors and the small blocks make the floorplan estimate below, about
0.84 mm2 in all, for example a square of 920 um a side. The ladder's capacitors are split into plates of at most 5625 um2
(MIM.g), and the bias, reset switches and level shifters are scaled from the drawn cell's ratio
of cell area to device area, each device with 0.5 um of margin on every side.

<!-- physical: generated by doc/floorplan.py -->
From the drawn cell of commit 4f59e9d (make gds, 2026-12-25) and the block schematics.

| Block | Count | Basis | Area (um2) |
|---|---|---|---|
| milan_ota | 5 | drawn, 108.1 x 521.3 um | 281,757 |
| ladder capacitors | 1 | 76 plates of at most 5625 um2 with 2 um gaps | 392,882 |
| milan_bias | 1 | not drawn, 3.4 times its device area with margins | 57,204 |
| milan_reset | 5 | not drawn, 3.4 times its device area with margins | 126 |
| milan_shift | 7 | not drawn, 3.4 times its device area with margins | 446 |
| wiring between blocks | | 15% of the blocks | 109,862 |
| macro | | estimate | 842,278 |

MIM in the macro: 538,040 um2, 3.1 times the recommended chip total of 174,800 um2 (MIM.gR).
<!-- end physical -->

The macro exceeds the kit's recommended MIM total for a whole chip (MIM.gR, a recommendation
and not a rule) about three times over. The reason is noise. The edge fixes the ratio of Gm to
capacitance, and at a fixed noise factor each OTA's input-referred noise power scales as 1/Gm.
Within MIM.gR the capacitance and Gm would fall to about a third (6.5 nS), and the noise would
rise by about 1.75 times, from 34 to about 59 uVrms at ff, 70 C, against the specification's
40 uVrms. A chip that integrates MILAN must therefore accept a MIM total above MIM.gR.

## Known limits

- Whole-circuit transients that start in power-down can crawl in ngspice at the co-simulated
  sequencer's events. The benches stop a crawl by a point count and retry with the next
  integration setting. At two of the nine crossings outside the corners (MILAN crossings,
  passives crossed at tt) wake crawled with every setting, so wake is not shown there.
- The sequencer's flow leaves out the kit's minimum density and coverage rules, each named in
  the milan_seq note, because chip fill meets them; every other rule of the kit's deck counts.
- With vddd at 0 V and vdd up the level shifters hold no defined state, and the macro may come
  up enabled and draw several hundred nA. vddd must be present whenever vdd is.

## Curves

![response](response.png)

![noise](noise.png)

![rejection over mismatch](mismatch.png)
