# MILAN

MILAN is a hard macro for a wearable EEG headband chip. It is a fully differential fifth-order
Gm-C elliptic low-pass notch filter on IHP SG13G2 at 1.2 V. It passes the EEG band to 40 Hz with
its -3 dB edge near 45 Hz and puts 60 Hz mains at least 30 dB down. It sits between the
instrumentation amplifier and the ADC driver, powers down between recording bursts, and wakes
to a defined state through a SystemVerilog sequencer clocked at 1 kHz.

The filter is a current-driven, load-terminated LC ladder whose two inductors are gyrators.
Every state node then takes exactly two differential signals, so one differential-difference
OTA (two PMOS weak-inversion input pairs summed into one output) drives each node. Five
identical OTAs make the whole filter, each with its own CMFB amplifier and 25 pF of cap_cmim a
side. Each OTA subtracts most of its pairs' DC current before the dividing mirrors, so that its
output branches, which set its noise, carry 0.75 nA. The OTA cell is drawn by a klayout.db script,
with every matched group (input doublets, p and n branches, plates) on a common centroid, and
every bench simulates its extracted netlist. In power-down every bias node and every
OTA node that would sit on leakage is clamped, and the reset switches also hold each node pair
at vcm whenever en_a is low (pd).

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

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | analog | 1.08 to 1.32 V |
| vddd | supply | digital | sequencer, trim pins and level-shifter inputs, 1.08 to 1.32 V, independent of vdd |
| vcm | input | analog | common mode, 0.45 V; draws leakage only |
| inp, inn | input | analog | from the instrumentation amplifier, common mode vcm; see the input range below |
| outp, outn | output | analog | filter node n5, common mode vcm; see the load limit below |
| en | input | vddd | enable, asynchronous; low holds the sequencer in reset; low while vddd ramps up |
| clk | input | vddd | 1 kHz |
| trim[3:0] | input | vddd | static current trim, factor 0.76 + 0.04 x code; change only while en is low |
| ready | output | vddd | high once the output has settled, 121 to 122 ms after en |

The outputs are the ladder's last node and its termination, with about 50 Mohm a side. Each
output may drive only MOS gates: at most 2 pF a side, no resistive or switched-capacitor
input, and at most 10 pA of leakage a side. A 1 Mohm load to common mode would take the gain
to -34 dB.

The OTAs' output branches carry 0.75 nA, so an OTA delivers at most about 0.86 nA a side. The
busiest nodes need 29.6 nA a side per volt of differential input at 45 Hz and 14.3 nA/V at
60 Hz, so the filter clips near 50 mVpp of differential input at the edge and near 100 mVpp at
60 Hz (ideal Gm-C model of the ladder; on the schematic at tt a 120 mVpp input at 45 Hz is
compressed by 4.2 dB). Mains pickup at the input must stay within that.

## Results

The clean-clone `.ci/run` of commit 59c9beb on 2026-12-25 (16:40 to 17:00, 20 minutes) ended
with SIGNOFF PASS for both configurations: milan_ota (DRC clean, LVS match, CMFB phase margin with its ladder load and vbp
from milan_bias at the trimmed code, the project's own LU.b and wide-metal spacing rows, an area
goal) and milan, every row met at every corner. Every OTA in it is the extracted common-centroid
cell (Magic's netlist with its fingers merged). The bias, the reset switches, the level shifters
and the ladder's own capacitors and wire loads are schematic. The sequencer's rows come from its
RTL and gate-level mapping in Icarus and from its routed layout in OpenSTA, and the model row
from the Python model against the transistors at the transistors' trim code. Each bench trims
the core at 27 C and then measures at the row's temperature. The MILAN datasheet gives every row
at every corner from this run, with its curves; its operating conditions and physical section
name the runs they come from. In this run the sequencer's holds are active low, so every
sequencer output is 0 V in reset, and wake, function and start-up each finished on the first
integration setting that their bench tries at every corner, and the wake bench's settled value
is the running core's DC solution with the same code and input. The drawn cell's cmfb row reads
88.35, 88.49 and 89.09 deg at tt, ss and ff. The run of ff2081a (15:25 to 15:51), with the
settled value read late in the wake transient, gave the same figures except a settling error of
0.107 mV at most.

| Figure (worst corner) | Limit | Result | Source |
|---|---|---|---|
| edge, 0 to 70 C at each corner (Hz) | 40 to 50 | 44.17 to 46.10 | transistors, extracted OTA |
| rejection at 60 Hz, 0 to 70 C (dB) | at least 30 | 43.55 | transistors, extracted OTA |
| rejection at 60 Hz, 30 mismatch samples at each corner (dB) | at least 30 | 42.02 | transistors, extracted OTA |
| input-referred noise, 0.5 to 40 Hz (uVrms) | at most 40 | 33.86 | transistors, extracted OTA |
| HD3, 20 mVpp at 10 Hz (dBc) | at most -50 | -69.23 | transistors, extracted OTA |
| active supply current at tt (uA) | at most 1.5 | 0.423 | transistors, extracted OTA |
| power-down current at ff, 70 C (nA) | at most 50 | 28.9 | transistors, extracted OTA |
| ready after en (ms) | at most 150 | 121.25 | transistors, extracted OTA |
| settling error at ready (mV) | at most 0.5 | 0.130 | transistors, extracted OTA |
| whole circuit, 60 Hz against 10 Hz (dB) | at least 30 | 43.85 | transistors, extracted OTA |
| CMFB phase margin in the ladder (deg) | at least 60 | 88.36 | transistors, extracted OTA |
| bias start-up to 2% (ms) | at most 20 | 1.141 | transistors, extracted OTA |
| model against transistors, 60 Hz rejection (dB) | at most 3 | 0.0806 | model and transistors |
| sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | RTL and gates, Icarus |
| sequencer slack at slow and fast corners, 5% derate (ns) | at least 0 | 0.305, 0.127 | routed layout, OpenSTA |
| drawn cell: N+ beyond 20 um of a tie (um2), wide-metal spacing violations | 0 | 0, 0 | drawn layout |

The kit's KLayout deck, which signoff's drc runs on the drawn cell, checks LU.b only for N+
shapes lying wholly beyond 20 um of a tie and checks wide-metal spacing with shielding. Our own
script (layout/rules.py) measures every part of N+ and every wide-metal space as the
specification gives them, and its five rows on the drawn cell read 0. The cell measures 108.1
by 521.3 um, and every matched group in it has its members' centroids within 0.12 um (OTA cell
layout, "Matching").

Known limits:

- The trim puts the edge within 2% of 45 Hz at 27 C; at ff the edge still rises about 1% from
  27 to 70 C, mostly because the bias current rises faster than UT there (Design failures,
  "Edge drift at ff, 70 C").
- The filter clips near 50 mVpp of input at the edge and 100 mVpp at 60 Hz (Ports).
- Whole-circuit transients that start in power-down can crawl in ngspice at the clock's edges
  while the bias is off. The benches stop a crawl by a point count and retry with up to three
  integration settings. In the crossings run outside the corners (MILAN crossings) wake crawled
  with every setting at two of nine crossings (passives crossed at tt) and did not finish within
  30 minutes at a third (ss, 1.08 V, 70 C), so those three are not shown.
- The sequencer flow's DRC count leaves out the kit's minimum density and coverage rules, which
  chip fill meets.
- With vddd at 0 V and vdd up the level shifters hold no defined state; vddd must be present
  whenever vdd is. After vdd falls below 0.6 V while enabled, en must be cycled, because ready
  stays high over a disturbed output for about 50 ms (datasheet, "Operating conditions").
- The macro holds about 538,000 um2 of MIM, three times the kit's recommended chip total
  (MIM.gR), because the noise row sets Gm and with it the capacitance (datasheet, "Physical").
- Everything still open is listed in signoff/pending.

## Use

The whole circuit at the typical corner (wake-up through the sequencer, then a 10 Hz and a
60 Hz tone):

    make tt

Each block's shortest bench at the crossings outside the corners (ss hot, ff cold, ff hot at
1.08 V, passives crossed, vdd and vddd crossed, source common mode 50 mV off vcm), run before the
corners count as closed and never in CI. It rewrites doc/crossings.md, and runs two simulations at
a time unless CROSSING_JOBS says otherwise:

    make crossings CROSSING_JOBS=6

The mismatch records: 300 samples at each of the three corners, each trimmed at 27 C and held at
its code from 0 to 70 C, never in CI. They rewrite the results of doc/mismatch.md and run six
simulations at a time unless MISMATCH_JOBS says otherwise:

    make mismatch-records MISMATCH_JOBS=2

The sequencer alone: its self-checking testbench and reset test in Icarus, on the RTL and on a
Yosys mapping to the kit's cells (`make logic`, a second), and the kit's stock OpenROAD flow with
the kit's KLayout DRC deck and OpenSTA at its slow and fast corners (`make flow`, about two
minutes, routed GDS in build/flow). The flow's DRC count leaves out the minimum global density
and 800 um coverage rules, which a 96 um block cannot meet alone and which chip fill meets
(milan_seq, OpenROAD flow).

    make logic flow

The operating conditions of the datasheet: a 1 ms vdd interruption, a dip to 0.6 V and an input
overload while enabled, at the three corners, three simulations at a time (about five minutes):

    make operating

The core with a 10 Hz tone of 20 mVpp beside a 60 Hz tone of 50 to 300 mVpp, at tt and at ss, 0 C,
each amplitude its own run, four at a time unless TOLERANCE_JOBS says otherwise. It rewrites the
table of doc/tolerance.md:

    make tolerance TOLERANCE_JOBS=2

The datasheet's curves and tables, from the run folder of a whole sign-off, and its floorplan
estimate, from the drawn cell:

    .venv/bin/python doc/figures.py build/signoff/milan 'RUN NAME'
    .venv/bin/python doc/floorplan.py 'RUN NAME'

The tests, as CI runs them (unit tests, the sequencer's co-simulation smoke test, and the
whole sign-off):

    make test

Both commands work in a fresh clone. They create the Python environment in .venv from
requirements.txt and build the sequencer's co-simulation library in build/cosim before the
first simulation, and put .venv/bin first on PATH for the benches, so the system Python needs
no packages of its own. The project needs `signoff`, the sign-off command installed on the
design machines, ngspice 45, Verilator (for d_cosim), Icarus Verilog, Yosys, OpenROAD with the
stock OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), KLayout, g++, make,
python3 with its venv module, and the IHP SG13G2 kit under `PDK_ROOT`. On the design machines ngspice, signoff and Verilator
are in /usr/local/bin and the rest in /usr/bin, so a PATH of /usr/local/bin:/usr/bin:/bin is
enough:

    env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT make tt

Only a run whose last line reads SIGNOFF PASS is signed off. What is not met yet is listed,
with its figure and reason, in signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file: milan_ota, milan_bias, milan_shift, milan_reset (leaf cells), milan_ladder, milan_core, and the sequencer's co-simulation subcircuit |
| rtl/ | milan_seq.sv and its single-vector wrapper for d_cosim |
| layout/ | the OTA cell's klayout.db script, its own LU.b and wide-metal spacing measurement, its snapshot script and Magic's extraction configuration |
| benches/ | the plain ngspice decks: edge and rejection, edge and rejection of one mismatch sample at 0, 27 and 70 C, noise, HD3, supply and power-down current of the trimmed core (the trim search is in the deck), recovery from supply events and overload, a 10 Hz tone beside a large 60 Hz tone, and the OTA characterisation |
| milan/ | the command benches that need more than a deck (CMFB loop cut inside the extracted cell, start-up, wake and function with retries), the HD3 and mains tolerance post scripts, measurements, the layout's centroid measurement and extracted-netlist merge (Python) |
| model/ | the filter model and its bench (Python) |
| flow/ | the sequencer's OpenROAD flow script, its constraints and its report reader |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, the co-simulation smoke deck, the sequencer's testbenches (tests/logic) and the planted faults |
| doc/ | datasheet (with the script that plots its curves and fills its tables, and the floorplan estimate's script), design review, OTA characterisation and layout, sequencer, model, design failures, crossings (with their configuration and the script that writes the note), mismatch records over temperature (with the script that writes them), mains tolerance (with the script that writes its table) |
