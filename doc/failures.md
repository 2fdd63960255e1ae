# Design failures

Each failure met while building MILAN, with its cause and fix.

## Sequencer hold lines started low in co-simulation
hold_cm and hold_dm sat at 0 until the first clock edge, because the compiled model sees no falling edge on en at time zero and so never applies the asynchronous reset. The co-simulation wrapper now starts both hold flops at 1 in an initial block. The product RTL is unchanged, since en must be low while vddd ramps up.

The initial block only moved the problem: d_cosim still gave the hold lines 0 V in the operating point and raised them about 0.5 us into every whole-circuit run, as the reset switches closed on their capacitors, and the wake transients crawled there at two passive crossings. The holds are now active low (hold_cm_n and hold_dm_n), the core closes its switches on the shifted complement, and the wrapper has no initial block. Every sequencer output is 0 V in reset, so the operating point is the reset state and nothing moves at the first evaluation. With that change alone, wake and the loaded start-up at tt, ss and ff each finished on their first integration setting (`signoff sim` of wake and startup at the three corners, ready 121.25 ms at each, settling error 0.038, 0.107 and 0.060 mV at tt, ss and ff).

## vlnggen wrote a library named ".so"
vlnggen names its output after an argument ending in .v, so with .sv sources it wrote a bare ".so". The make rule renames it, and fails with the vlnggen log when it is missing.

## d_cosim warned of an impossible output delay
A d_cosim delay of 100 ns is shorter than the first time step. The delay is now 200 ns.

## Ladder operating point took minutes and failed
The first OTA cell held 507 transistors (every mirror built from 0.15 um units in long series
strings). One OTA took 14 s to reach its operating point, and the ladder's gmin and source
stepping both failed and fell back to a transient operating point of several minutes per trim
code. The cell was rebuilt with 76 transistors: ratios are set by fingers of equal width in
one device, and area for flicker noise comes from wider stacks of eight. The ladder's
operating point now converges by gmin stepping in about a second.

## Mirror ratios moved with device width
Dividing mirrors sized by width alone (a 1.5 um diode against a 0.15 um sink, then 14 um
against 1 um) gave Gm of 28 nS and 5 nS where 20 nS was meant, because this kit's weak-inversion
current per width depends strongly on width below a few micrometres. The diode is now eleven
fingers of the sink's own width (ng = 11), and Gm is 19.5 nS.

## Trim out of range at ff
With a division of ten, Gm at tt was 7% high and the ff corner chose code 0 with its edge still
at 47.1 Hz. The division is now eleven, which puts code 7 at tt.

## Start-up stopped on 'timestep too small' at the input node
With the ladder loaded on the bias and the inputs fed through 10 kohm, the transient stopped
when the level shifter flipped en_a. It ran with 1 ohm sources or with the reset switches open.
Tighter absolute tolerances (abstol 1e-13 A, vntol 0.1 uV), which suit nanoampere branches,
cured it; every bench now uses them.

## Start-up transients stopped at the enable edge
In the first whole sign-off run the loaded start-up at ss, 1.08 V, 0 C stopped on 'timestep too
small' at the input node 0.3 us into the enable edge, with the tolerances that had cured it at
tt. After the bias change below, the same stop came at tt and ff, once in the bias alone at a
level-shifter node, and the power-down operating point failed at tt. Tighter steps (5 us and
1 us), trapezoidal integration, second-order gear, a larger iteration limit and other
tolerances each cured one corner and not another; the stop always came 0.3 us into the 1 us
edge. The benches then raised en_a in 200 ns, as the sequencer's output bridge does in the
whole circuit, and put 1 Tohm from every node to ground (rshunt). The shunt has since been
replaced by power-down clamps (section "Power-down nodes held only by a 1 Tohm shunt").

We looked again with the clamps in place, with en_a driven through 1 kohm and a 1 us edge:

- tt, bias alone: stop at 0.56 us into the edge, trouble at the en_a shifter's inb, timestep
  6.25e-18 s. The waveforms up to the stop show the shifter mid-flip: inb falls from 1.2 V to
  0.1 V in 20 ns, couples through the pull-down gates and kicks the stack node pdam to -0.14 V
  and en_a_h to -16 mV while neither side of the latch is driven. The stop comes as en_a_h
  recrosses 0 V.
- ss, loaded: stop at 0.3 us (en_a at 0.33 V), trouble at en_a. A 20 fF load on en_a moved the
  stop to 0.45 us.
- ff: both transients ran through.

The cause could not be pinned to one device. With the shifter alone, or with the bias replaced
by 5 fF on en_a_h, the 1 us edge ran. Replacing either pull-down stack of the shifter by one
device also ran, and so did the same deck with another stop time or another set of saved
vectors, so the stop depends on the step sequence rather than on one bias point. A sweep of
the pull-down device through the bias of the stop showed a smooth current. We record it as a
limit of ngspice 45 with the kit's PSP models: every bench raises en_a in 200 ns through
1 kohm, as the sequencer's output bridge does, and a 1 us edge is not used.

## Rejection fell to 30.8 dB at ff, 70 C
In the first whole sign-off run the edge at ff moved from 44.9 Hz at 27 C to 48.5 Hz at 70 C,
against +3% at tt. The zero at 67.7 Hz moved with it to 74 Hz, so 60 Hz was only 30.8 dB down,
and the whole circuit rejected the 60 Hz tone by 29.4 dB. At a fixed 10 nA the OTA behaved as
at tt; the bias current rose 26% from 27 C to 70 C against 19% at tt. Operating-point currents
showed why: the eight K = 8 devices of the beta multiplier (400 um of drain edge) had their
drains at vnc, 0.1 V, a full volt below their gates and wells, and leaked 2 nA of gate-edge and
junction current into vnc at 70 C, 8% of the core branch; their gate-edge current also pulled
1.3 nA from vpc. A PMOS cascode gated at vss now holds their drains near 0.45 V, which halves
both currents. At ff, 70 C the edge is 47.2 Hz, the rejection 38.6 dB and the whole-circuit
rejection 36.8 dB (signoff sim ac and func at ff_1v32_70c, schematic). What is left is the same
leakage at half the size and the NMOS mirrors at vnc and vbn running out of saturation (drain
below 4 UT) at 70 C.

## Loop-gain bench opened the CMFB diode itself
The stability bench moved every gate on cmfb whose drain was not cmfb, which also cut the lower
devices of the CMFB diode stack. It now follows the diode stack down from cmfb and moves only
the gates outside it.

## A planted start-up fault hung the simulator
A patch that moved the start-up kick device onto vpc left the bias transient creeping at
femtosecond steps near 31 ms instead of failing the row. That patch was dropped; the planted
circuit fault is now a missing vbp power-down clamp, aimed at the power-down bench.

## Bias (first cut)
- A single 50 um PMOS finger in the beta multiplier is outside the model's range and ran the
  core 2.5 times low. The core devices are now 1 um fingers, like the output legs.
- The leg-to-core ratio moved from 0.48 to 0.70 across corners between 10 um and 1 um fingers
  (narrow-width effect). With 1 um fingers throughout it is exactly 1/50.
- Long NMOS mirrors lost about 20% of their current over a 0.5 V drain swing, so the vbp copy
  tracked vdd. The NMOS mirrors are cascoded, and vbp now matches vbn within 1%.
- Power-down current was 13.7 nA at ff, 70 C, because long NMOS have the lowest threshold in
  this kit. Off devices are now stacked minimum-length NMOS, and the core sits on a switched
  supply. It is now 1.85 nA.
- Start-up took 7.7 ms at ss, because a one-shot kick was too short for the 35 pF on vpc. The
  kick is now a weak PMOS into vnc, ended by two legs charging a 150 fF capacitor.

## Noise row missed by the first cell
The first cell gave 51.6 uVrms at ss, 53.4 uVrms at tt and 58.1 uVrms at ff, 70 C, against
40 uVrms (signoff run of 2026-12-24, schematic). Attempts, each measured on the OTA alone and
then in the core:
1. Output sources of 0.3 um by 20 um and sinks of 0.15 um by 80 um: 150 uVrms in the core at tt,
   dominated by flicker noise of the output branches.
2. Sinks of 2 um by 80 um and output sources of 4 um by 80 um (320 um2): 53.8 uVrms at tt. The
   OTA noise factor is 14.9 at 10 Hz and 6.4 white.
3. A 2:1 doublet with a division of fifteen: the OTA's integrated input noise fell by 21%, but
   HD3 of one pair at ss, 0 C rose to -55.1 dBc, too close to the row. Not kept.
4. The device shares at 10 Hz showed the cause: output sources 40%, sinks 26%, tails 26% (nearly
   all flicker) and input devices 6% at ff, 70 C. An inversion coefficient of 2 or more at
   1.8 nA needs NMOS 5000 times longer than wide, so we took the DC current out of the output
   branches instead. 12.5 nA of the 20 nA a side is subtracted before the dividing diodes,
   which leaves 0.75 nA in each branch for the same Gm, and every vbp source became a stack of
   four 4u/10u devices. The OTA noise factor at ff, 70 C fell to 4.0, and the noise row to
   32.8 uVrms at ff on the schematic and 32.3 uVrms with the extracted cell (section
   "Results" of the README gives the run).

## Subtraction (second cell)
- A first subtracting PMOS from vbp into mirp added current instead of drawing it off, since the
  pairs' drain current already flows into mirp from above. The subtraction is an NMOS sink.
- NMOS sinks at mirp lost 30% of Gm, because the dividing diodes hold mirp at 0.1 V (90 mV at
  ff, 70 C), where an 80 um stack is in triode and its output conductance takes the signal.
  PMOS cascodes gated at vss between the pairs and the diodes now hold the subtracting drains
  near 0.45 V.
- With 2u tails but 1u CMFB tails and subtraction unit, the CMFB amplifier supplied half the
  current the sinks drew and the outputs fell to 70 mV. Every vbp source now has the geometry of
  the vbp diode.
- The trim chose code 14 at ss with a division of eleven, because the larger input devices
  load the nodes and the branch current fell. A division of ten moved the codes to 7 at tt,
  11 at ss and 4 at ff.

## The noise bench hid the CMFB loop
ota_noise shorted each output to vcm, so the CMFB loop could not act and the output sources
carried whatever the open loop gave them (0.93 nA against 0.65 nA in the sinks in one case). The
source noise, and the noise factor, read high. The bench now shorts the outputs to each other
and leaves the common mode to the CMFB loop.

## The drawn cell broke MIM.g and LU.a
- Two plates of 91.23 um square a side are 8323 um2 each, over the kit's largest MIM device of
  5625 um2 (MIM.g). The layout cannot split them alone, because LVS merges parallel capacitors
  by area and perimeter. The schematic now has three plates of 74.49 um square a side.
- With 8 um wide output sources the middle rows of the source array lay over 20 um from a well
  tie (LU.a). The array has a tie row every three rows.

## Extracted cell five times slower
Magic writes every finger and every finger row of a stack as a device: 476 MOS for the 124 of
the schematic. The noise bench at ff took 8 minutes on its trim search alone. `make extracted`
merges parallel fingers as LVS does and drops dummies, keeping every wiring capacitor, and both
configurations simulate that netlist.

## Edge drift at ff, 70 C (first cell)
The first cell's edge rose 5.7% from 27 to 70 C at ff against 1.9% at tt. Operating points of
the bias at code 5 show the core current rising 20.0% from 27 to 70 C at ff and 16.9% at tt,
where UT and the rppd drift alone give 13.5%. Gate-drain leakage of the eight K-side devices
(80 pA each at 70 C, 2.5% of the branch) accounts for part of the excess; the rest was not
traced. The edge follows the bias current times
the pairs' gm per current, which falls 13.4% (first cell) and 15.7% (second cell) over the same
range at a fixed 10 nA. The second cell's pairs and subtraction therefore cancel more of the
bias's rise: at ff the edge now moves from 45.2 Hz to 46.2 Hz (+2.2%) and the rejection stays
above 43 dB at 70 C (schematic, trimmed ac at ff_1v32_70c). The leakage in the bias is left as
it is.

## Power-down nodes held only by a 1 Tohm shunt
With en_a low the header left vdds at 2 to 3 mV, and the resistor string, vpc, n1c, the vbp
copy leg (cpc, cpd), cbm and the drains of the legs that were switched off all sat between
devices that were off (bias alone in power-down: vdds 1.8 mV at tt, a singular-matrix warning at
r08). The benches that start in power-down put 1 Tohm on every node to give each a DC path.
The bias now clamps vdds to vss with the header off, and every one of these nodes has a clamp
driven by enb:

| Node | Clamp in power-down |
|---|---|
| vdds | stack of two NMOS to vss |
| cbm, t0 to t3 | stack of two NMOS to vss |
| vpc, n1c, cpc, cpd | NMOS to vdds |

The resistor string and rs then sit at 0 V through the string itself. Clamps to vss on vpc, n1c
and the copy leg leaked into the mirrors when enabled. Single devices at 0.1 V and a stack on
vpc raised the core current 0.4% and the vbp branch about 1% at ff, 70 C. Stacks of two on n1c,
cpc and cpd still took the edge at ff, 70 C to 47.5 Hz and the rejection at 60 Hz from 39.9 dB
to 36.4 dB. Taken to vdds, their gates sit below both ends when enabled.
A PMOS from cpd to vbp was tried first. It put all of vdd across the copy cascode instead of the
minimum-length copy switch, and the power-down current rose from 20.8 nA to 29.6 nA at ff, 70 C.
With the clamps as above it is 21.0 nA.

Note that the stacks on the leg drains still take some leakage from the legs that are switched
in: at ff, 70 C about 0.5% of the vbn current, which lowers the edge there. With trim code 2
the edge at ff, 70 C is 46.7 Hz and the rejection at 60 Hz 42.0 dB, against 47.0 Hz and
39.9 dB before the clamps (signoff sim ac at ff_1v32_70c).

In the whole circuit the operating point is taken before the sequencer's first event, with the
hold lines at 0 V, so the ladder nodes and the OTAs floated too (at ss gmin stepping and source
stepping both failed, and the nodes settled 10 to 30 mV above ground). Each reset cell now has a
second pair of common-mode switches driven by en_a_hb, which hold every ladder node at vcm
whenever the enable is low.

## OTAs in power-down need a transient operating point
With the benches' tolerances, two OTAs in power-down (vbp at vdd, vbn at vss, outputs held at
vcm) already fail gmin and source stepping at tt and ss, while one converges. ngspice then takes
a transient operating point, which finishes. The whole core in power-down does the same in some
runs at tt and ss (func at tt, and wake, func and the loaded start-up at ss), and the loaded
core at ss does so with rshunt as well. At ff it converges. The nodes are the OTA's own: the
tails, the mirror and sink stacks, the output-source stacks and the CMFB nodes carry only
subthreshold leakage in power-down. 1 Tohm on any one of these groups lets two OTAs converge at
tt, and on the tails alone the whole core at tt, but not at ss. The OTA cell needs a power-down
path of its own, so that no bench depends on the transient fallback.
Resolved in the second cell: milan_ota now has a pd input (en_a_hb) and clamps its tails,
pdp, pdn, the diodes and sense to vss in power-down. The clamps are two 0.3u/0.13u NMOS in
series each; 1u/1u clamps leaked 1.5 to 2 nA each into the running cell at ff, 70 C and took Gm
to nothing. The minimum-length stacks leak 60 pA (Gm 1% lower at ff, 70 C).

## Operating points missed at a relative tolerance of 1e-4
With the five second-cell OTAs the trimmed core found no operating point at ss and ff with
reltol 1e-4 (gmin and source stepping failed), and ngspice's transient fallback ran for its
default 10 us and stopped in a state with vbp at 1.13 V and the outputs at 80 mV. The trim
search then read an edge of 15 Hz at one code and failed on edges that did not rise with the
code. A 40 ms transient from that state reached the real operating point, so it was no second
stable state. At reltol 1e-3 the same deck converges directly in 4 s, and the edge read at that
code (48.26 Hz) lies between those of its neighbours. The benches
without an enable edge now use 1e-3 and the tight absolute tolerances, and a transient
operating point fails every run but those that start in power-down, which check that state
before the edge.

## Enable edge, second cell
With the second cell's clamps on en_a_hb the enable edge again stopped on 'timestep too small',
now with gear at 1e-4 at ff, with gear at 1e-3 at tt and ss, and with trapezoidal integration at
1e-4 (after crawling) at tt. No one setting passed at every corner. The bias alone at ss stopped
4 us after the edge at en_a, a node with only the level shifter's gates behind 1 kohm, and
passed with every setting once 50 fF of pin and wire capacitance was added. The benches that
cross the edge now run once with each of gear at 1e-3, gear at 1e-4 and trapezoidal at 1e-4, in
that order, and keep the first run that gets through; each run prints the setting it used.
Trapezoidal integration at 1e-3 put the bias's start-up at 3 ms at tt and 22 ms at ss, where gear
reads 0.1 ms, because it rings on the supply current that the bench reads. Gear at 1e-4 from a
transient operating point crawled at 12 us in the loaded start-up at tt, so gear at 1e-3, whose
power-down operating point converges, goes first there. In the whole circuit at tt gear at 1e-3
crawled at 0.5 us instead, as the sequencer's hold lines rose, so the wake and function benches
try gear at 1e-4 first. The wake bench's 10 mV input, applied from the start, still crawled
there at 0.5 us; it now ramps in from 0.2 to 0.7 ms, in power-down and before en rises. A run that crawls is not caught by a count; it stops at signoff's
time-out and fails.

## Whole-circuit transients crawled at clock edges
The clean-clone sign-off of the enable-edge fix failed: wake and function at ff (gear at 1e-4
first) had not finished after signoff's 30-minute time-out. The wake deck alone, run to 0.261 s,
crawled from 1.75022 ms on, 20 ns after a falling clock edge, with en high and the core still in
power-down, where nothing analog moves: over 3000 accepted points the step doubled from a few ps
to 125 ps and was cut back by about 32, again and again, and time advanced 0.34 ns. Every node's
value changed by less than 1e-14 V over that stretch. What was run, each to 2.6 ms unless said:
- the same deck to 2.6 ms, or with gear at 1e-3: passed (133 s, 59 s), so the crawl moves with
  the stop time, that is with the first step;
- the sequencer replaced by piecewise-linear sources at its output times, clock source kept: to
  2.6 ms and to 2 ms of a 0.261 s run, passed (162 s, 133 s);
- the sequencer kept but its outputs unconnected, the core driven by those sources: slow at the
  clock edge at 0.75 ms;
- the sequencer fed by digital sources instead of its input bridges: slow at 0.75 ms;
- the transient iteration limit (itl4) at 40 and 100: crawled at 1.75022 ms.
The crawl therefore follows the co-simulated sequencer's events and not any one node of the
core, and moves with any change of the integration; no change of the circuit was found to remove
it. Fix: every transient that starts in power-down runs in chunks of 1000 accepted points, and a
chunk that advanced less than 1 us is stopped as a crawl and the run repeated with the next
integration setting, like a 'timestep too small'. The finished wake and function runs at three
corners advanced at least 81 us in any 1000 points, and the crawl 14 ns. The guarded wake deck
at ff with gear at 1e-4 was stopped as a crawl at 1.75033 ms, 404 s into the run. ngspice
reports the first pause at a 'stop after' breakpoint as 'doAnalyses: Too many iterations without
convergence' (later ones as 'pause requested'), which failed every guarded bench of the first
clean-clone run; such a line right after the breakpoint's own line is now read as the pause.

## Holds high from the operating point, tried against the crawl
The crossings run of the second cell crawled in wake at `ff_1v32_0c` and `tt_rwcs_cbcs_27c` with
every integration setting, each within the first microsecond, as the sequencer's hold lines
rose from the 0 V that d_cosim puts out in the operating point. We tried inverting both holds inside the co-simulation
wrapper and back with XSPICE inverters in its subcircuit, so that they were high from the
operating point on and no event moved them at the start. The cosim smoke test passed unchanged
(holds at 1.2 V from time zero). Wake with it, run by `signoff sim`:
- `tt_rwcs_cbcs_27c`: passed with the first setting (ready 121.25 ms, settling 0.094 mV);
- ss and ff: passed with the first setting (settling 0.116 and 0.069 mV);
- tt: crawled at 6.4 us with gear at 1e-4, with no event near it, and was stopped after 11
  minutes; with gear at 1e-3 it had reached 28 us after 4 more minutes, when we stopped it;
- `ff_1v32_0c`: crawled at 1.0002 ms, just after en rose, with gear at 1e-4 and again with gear
  at 1e-3, and was stopped on the third setting.
The change moved the crawls rather than removing them, and the typical corner, which passed in
about 5 minutes before, no longer did, so it was taken out. The wrapper stays as it was, and the crawls of the crossings run are listed in the
crossings note as simulator stops.

## Wire loads on the shifted lines and a longer d_cosim delay, tried against the crawl
The level shifters' outputs (pd, both holds, en and trim inside the core) carry no estimated
wire load, and a shifter that flips into a bare node is the stiffest event in the circuit. We
ran the crawled wake deck of `ff_1v32_0c` to 3 ms with 150 fF on pd and both holds and 20 fF on
en and trim, and with the d_cosim delay at 200 and 500 ns:
- no change, gear at 1e-4: crawled at 0.3 us, as the holds rose;
- output bridges ramping in 1 us instead of 200 ns: crawled at 0.3 us;
- a first step of 1 us or a largest step of 10 us: still at 0.2 to 0.3 us after 2 minutes;
- wire loads, gear at 1e-4: crawled at 0.3 us, and at 0.48 us with the 500 ns delay;
- wire loads, gear at 1e-3: ran past the start and crawled at 1.0002 ms, just after en rose;
- wire loads, 500 ns delay, gear at 1e-3: ran through to 3 ms in under 3 minutes.
The last two were then put into the project and wake was run at the three corners and at two
crossings. At tt it crawled at 0.76 us with gear at 1e-4, where it had run through before, and
`tt_rwcs_cbcs_27c` crawled with gear at 1e-4 and again at 0.5 us with gear at 1e-3, so both
changes were taken out again. Which event crawls moves with every change of the circuit, the
bench or the integration, and no change was found that removes it at every corner and crossing.
## Model Gm 3% high with three OTAs on vbp
The model bench's first OTA deck held three OTAs on the bias. Its vbp sat 1.2 mV below vbp in the
core at tt, code 7 (0.8541 V against 0.8552 V), because vbp also carries the gate leakage of every
tail and subtraction device on it and the core has five OTAs. Gm read 3% high and the model's
edge was 46.9 Hz where the core gave 44.8 Hz. Two idle OTAs now make up the core's five, and vbp
agrees within 20 uV.

## OTA input admittance read wrong with the output driven by a current
The output admittance was measured with an ac current into the outputs of one OTA, in the same
analysis that drove the pairs of two others. The small-signal output swing was gigavolts, and its
6 aF of extracted coupling to vbp moved the other OTAs. Pair A's input conductance read -55 pS
instead of +88 pS, and a cross term between the pairs read about -130 pS instead of +12 pS,
which put the model's edge 1.8 to 3% above the core's. The output is now driven by a floating 1 V ac source
between outp and outn, which leaves the common mode to the CMFB loop. With that source the three
drives give the same figures together as in separate analyses, and the model's edge at tt is
within 0.1% of the core's.

## Bias operating point only by the transient fallback
The characterisation deck (bias, level shifters and, then, three OTAs) failed gmin and source stepping at tt,
70 C, code 4, and ngspice's transient fallback left Gm 2% high (19.29 nS against 18.92 nS). The
benches refuse such an operating point, so the model bench repeats a deck that needed it with
abstol 1e-12, then reltol 1e-4, and prints the setting that was used. In the first records run
at ss, 27 C, code 1 failed all of those, and two more settings were added (abstol 1e-12 with
vntol 1e-6, and abstol 1e-11), which gave Gm within 0.03% of each other there.

## Noise plots numbered across analyses
A deck that ran two .ac analyses before its .noise failed with 'no such plot named noise1',
because ngspice numbers its plots across all analyses. The model bench's core deck runs the
noise first.

## Model noise 16% low under the vbp diode fault
On the planted vbp diode fault at ss the core's noise bench read 42.3 uVrms and the model
35.8 uVrms, although their input-referred spectra agreed within 0.1% at every point. ngspice
integrates each source's output noise as a power law between points and refers each interval
to the input by the gain at its upper point, and with the edge at 37.9 Hz the gain falls
steeply inside the band. The model integrated the input-referred density itself. It now follows
ngspice's rule and reads 42.3 uVrms there, and the design's figures moved by about 0.5%.

## Crawled first tries in every sign-off
Both clean-clone sign-offs of the drawn cell with the model and the plain decks (the runs of
443875a and aa319e3) took 35 and 32.6 minutes, over the 30 minutes that CI may take. In both,
three power-down transients crawled on their first integration setting, were stopped by the
guard and got through on the second: wake and function at ff with gear at 1e-4, and the loaded
start-up at ss with gear at 1e-3. The function bench at ff was the last to end: its first try
ran about 8 minutes and its second 8 more. Run alone with the guard printing each chunk, that
first try accepted 2000 points in 453 s and crawled at 2.25022 ms, the first rising clock edge
after en. With the guard pausing every 100 points instead of 1000 the same run went through that
edge after about 300 slow points and finished in 722 s, with 60 Hz rejection 44.40 dB against
44.42 dB from gear at 1e-3. A pause itself thus moves the crawl, like every other change
recorded above, and that run took 12 minutes where gear at 1e-3 takes about 8, so the guard
was left as it is. Fix: at those two process corners the bench tries the setting that got
through first and the other second; the figures are those of the same setting as before.

## Tail stacks at half width
In the first common-centroid placement each vbp stack was drawn as two parallel 2u halves, so
that its halves could be crossed like the doublets'. Every vbp current then fell by about 9%
against the 4u devices of the vbp diode in milan_bias, because this kit's weak-inversion current
per width depends on width below a few micrometres, and the edge's trim range at tt moved from
44.8 to 51.4 Hz down to 40.6 to 47.7 Hz. Fix: the stacks keep their 4u devices, and each is cut
into a drain half and a source half of two devices, placed in two columns in mirrored order.

## cmfb bench lost its operating point on the common-centroid cell
With every doublet finger at 5u, and later on the final common-centroid cell at ff, 70 C, the
drawn cell's cmfb bench found no operating point by gmin or source stepping and fell back to a
transient one, which the bench refuses. The bench closes each OTA's common-mode loop only
through a 0 V injection source, and from an all-zero start Newton found no way in. The transient
fallback settled at vbp 1.06 V, the amplifier outputs at 1.15 V and the outputs 24 mV above vcm.
Fix: the bench starts from nodesets near those values, relative to the corner's vdd and vcm, and
reaches its operating point directly at all three corners.

## Supply events stopped the recovery bench
The first recovery bench dropped vdd in 20 us, and at reltol 1e-3 the step failed at 20.011 ms
('timestep too small', trouble at inp). At tt it still failed with 100 us edges at 1e-3, and
with 1 ms edges at both 1e-3 and 1e-4. With 100 us edges at reltol 1e-4 the interruption and the
dip finish at all three corners, so both supply events run so. The cause was not found, and the
bench's success depends on that setting.

## Loaded start-up stopped at the enable edge on the common-centroid cell
In the sign-off of the common-centroid cell at commit 4f59e9d the loaded start-up at tt stopped
with every integration setting. Gear at 1e-3 failed with 'timestep too small' at en_a 80 ns into
the 200 ns enable edge, while the enable level shifter flips, and gear and trapezoidal
integration at 1e-4 crawled within the first microsecond of power-down. en_a then carried
50 fF on the 1 kohm source, a time constant of 50 ps. Run alone at tt with gear at 1e-3, the
same deck got through with a 100 ns edge and with 100, 200 or 500 fF on en_a, and failed with
500 ns and 1 us edges. Fix: every bench puts 100 fF on en_a, and the whole-circuit benches on
both hold lines too, our estimate for a pin and a wire from the sequencer across the macro
(about 500 um at 0.2 fF/um, after the floorplan estimate in the datasheet). The start-up, wake
and function benches then take their first setting at all three corners. The cause, a
Newton step that fails across the shifter's flip, is not fixed, and the margin is small: at
50 fF the previous cell passed.
