# milan_ota characterisation

milan_ota is the differential-difference OTA of every ladder node, with its CMFB amplifier and
25 pF of cap_cmim a side (three plates a side in the schematic, drawn as four). Each input pair is a multi-tanh doublet: two
PMOS sub-pairs of 10u/10u fingers in weak inversion with a 4:1 width ratio in opposite senses,
each on its own 10 nA tail. Every vbp current source (tails, CMFB tails and the subtraction
unit) is a stack of four 4u/10u PMOS, the same as the vbp diode in milan_bias.

The pairs deliver 20 nA a side into pdp and pdn. There, an NMOS stack draws off 12.5 nA (one vbp
unit mirrored 5:4 through a local diode on vsub), and a PMOS cascode gated at vss passes the
remaining 7.5 nA to the dividing diode. The cascode holds pdp and pdn near 0.45 V so that the
80 um long subtracting stacks stay saturated. The diode (ten 2u fingers, stacks of eight 10 um
devices) mirrors one tenth of its current into the sink, which gives the half-circuit Gm of
20 nS with 0.75 nA in each output branch. The output sources are stacks of eight 8u/10u PMOS,
set by the CMFB amplifier, which compares each output with vcm in a PMOS pair and drives the
cmfb diode through a 3:1 NMOS mirror. The cell holds 148 transistors and 11 ports. As drawn
(OTA cell layout, `make gds` of commit 4f59e9d, 2026-12-25) it measures 108.1 by 521.3 um,
56,351 um2, with 740 MOS fingers, which the merged extracted netlist folds back into the 148
devices.

## Why the output branches set the noise

After current division each output branch carries Gm times the linear range of the input
pair, and its sink and source each add about 2qI of current noise to that side. Relative to
4kT Gm this is I/(2 UT Gm) for each device, 1.8 a device for the 1.8 nA branches of the first
cell, and the PMOS source stacks of this kit add 1.7 to 2 times their shot noise. Devices of
those currents cannot reach a high inversion coefficient within the 10 um model limit (an NMOS
at 0.75 nA needs a length 5000 times its width). We therefore take the DC current out of the
branch instead: the subtraction leaves the signal current of the pairs untouched and cuts the
branch current, with its shot and flicker noise, by a factor of 2.7. The subtracting stack's
own noise enters before the division by ten.

## Results

Figures from the schematic, by `make ota` (`signoff sim signoff/milan.toml ota_gm ota_noise
ota_hd3 --schematic` at the three corners, run of 2026-12-24, with an ideal 10 nA into the vbp
diode). Gm is the half-circuit figure, twice the current in a short between the outputs per
volt between the inputs. The noise factor is one side's output current noise density over
4kT Gm; the short between the outputs leaves the common mode to the CMFB loop, so the sources
carry what the sinks do, as in the ladder.

| Figure | tt, 1.2 V, 27 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | Target |
|---|---|---|---|---|
| Gm (nS) | 20.67 | 22.96 | 16.88 | 20 at tt |
| DC gain into 2.6 pF a side (dB) | 50.5 | 53.3 | 41.6 | 40 |
| Output resistance (Gohm a side) | 16.2 | 20.0 | 7.1 | 5 |
| Supply current (nA) | 73.2 | 74.1 | 72.6 | 140 |
| Sink current (nA) | 0.73 | 0.73 | 0.86 | |
| Least tail VSD minus VDSsat (mV) | 280 | 128 | 440 | 50 |
| Least subtracting-stack VDS minus VDSsat (mV) | 215 | 275 | 126 | 50 |
| Output common mode minus vcm (mV) | 12 | 9 | 23 | |
| Noise factor at 10 Hz | 3.66 | 3.84 | 4.02 | 4.5 at ff |
| White noise factor (10 kHz) | 2.15 | 2.15 | 2.63 | |
| Flicker corner (Hz) | 6.3 | 7.1 | 4.5 | 5 at ff |
| HD3, one pair at 10 mV peak, 10 Hz (dBc) | -80.7 | -79.3 | -86.7 | -56 |

The flicker corner is the highest point of the sweep (ten points a decade in steps of
10^(1/20)) where the factor is still twice its white value.

## Noise budget

Shares of the differential output noise at 10 Hz by device group, printed by ota_noise from the
contributions of each device (the same run):

| Group | tt | ss | ff |
|---|---|---|---|
| output sources (xmop, xmon) | 37.3% | 35.6% | 41.9% |
| sinks (xmsp, xmsn) | 22.9% | 22.4% | 25.9% |
| input devices (xma, xmb) | 17.8% | 19.1% | 13.7% |
| tails (xmta, xmtb) | 13.8% | 14.7% | 10.6% |
| subtraction (xmur, xmud, xmup, xmun) | 5.7% | 5.9% | 4.9% |
| dividing diodes (xmdp, xmdn) | 2.3% | 2.3% | 2.6% |
| CMFB amplifier and cascodes | 0.1% | 0.0% | 0.3% |

In the first cell the input devices carried 6% and the output branches 66% at ff, 70 C, for a
noise factor of 12.3 on this bench (14.9 on the earlier bench, which shorted each output to vcm
and left the sources at whatever current the open CMFB loop gave them).

## Notes

- The headroom at ss, 1.08 V, 0 C is 128 mV above VDSsat on the worst tail stack.
- Gm at ff, 70 C is 18% below tt with the same 10 nA, because the pairs' gm falls with
  temperature at constant current. In the filter the bias current rises with temperature, and
  the trim at 27 C absorbs the process part.
- The cascodes limit the current the output can sink: below -7.5 nA at pdp (about 0.75 nA at the
  output) they cut off. The ladder needs 0.2 nA at a node for 10 mV at 45 Hz.
