# milan_seq

milan_seq is the wake-up sequencer in the vddd domain, clocked at 1 kHz. en passes a two-stage
synchroniser whose flops clear asynchronously while en is low. The second stage drives en_a
directly, so the bias starts 1 to 2 ms after en. A 7-bit counter then counts clock edges and
stops at 120. The hold and ready outputs are flops loaded from the counter's next value, so
each switches on the edge where the counter reaches its count and none can glitch. en low
clears every flop at once, so all outputs return to reset without a clock. Every output is low
in reset, and the holds are active low, so the macro's power-down state is the one in which
every line from the sequencer sits at 0 V.

| Port | Direction | Reset (en low) | Function |
|---|---|---|---|
| clk | input | | 1 kHz clock |
| en | input | | enable, asynchronous, active high |
| en_a | output | 0 | bias enable, second synchroniser stage |
| hold_cm_n | output | 0 | low holds p and n of every node at vcm, released (high) at count 30 |
| hold_dm_n | output | 0 | low holds p to n of every node, released (high) at count 45 |
| ready | output | 0 | raised at count 120 |

Yosys (`read_slang rtl/milan_seq.sv; synth -top milan_seq`) maps it to 51 cells, 12 of them
flops.

## Co-simulation

The wrapper milan_seq_cosim has one input vector `in_vec = {en, clk}` and one output vector
`out_vec = {en_a, hold_cm_n, hold_dm_n, ready}`, and the d_cosim instance lists the bits most
significant first. `make cosim` builds build/cosim/milan_seq_cosim.so with `ngspice vlnggen`
in about 13 s. spice/milan_seq_dig.spice holds the bridges and the d_cosim instance as the
subcircuit `milan_seq_dig vddd vss en clk en_a hold_cm_n hold_dm_n ready`.

- Input bridges switch at vddd/2 with 100 ns delays, d_cosim adds 200 ns, and the output
  bridges ramp in 200 ns to the parameter vddd. The vddd pin carries no current.
- d_cosim starts every output at 0 V in the operating point, which is also every output's
  reset value, so nothing moves when the sequencer is first evaluated.
- The library path is a parameter of the subcircuit; the whole-circuit benches pass the
  absolute path under build/cosim.

## Smoke test

`make cosim-smoke` runs tests/cosim_smoke.sp at vddd = 1.2 V and exits non-zero if a check
fails. en rises at 10.6 ms, falls at 200 ms and rises again at 230.3 ms, with 200 ns edges.
Results of that run:

| Figure | Limit | Result |
|---|---|---|
| en_a_ms | above 0, at most 2 | 1.650 |
| hold_cm_ms | 31 to 32 | 31.650 |
| hold_dm_ms | 46 to 47 | 46.650 |
| ready_ms | 121 to 122 | 121.650 |
| en_a_off_us, hold_cm_off_us, hold_dm_off_us, ready_off_us | above 0, at most 1 | 0.4 each |
| en_a_again_ms | above 0, at most 2 | 1.950 |
| failures | 0 | 0 |

With the bits of d_cosim listed in the wrong order the deck reports 9 failures, and with the
library missing 11.

## Logic bench

The command bench `logic` (tests/logic/run.sh, `make logic`) runs two Icarus testbenches, first
on the RTL and then on a gate-level netlist that Yosys maps to the kit's typical library. The
netlist is simulated with the kit's cell models, whose flops start at x. The bench prints the
sums over both netlists as `failures` and `unknown_outputs`, and exits non-zero when a compile
or a simulation fails or a testbench prints no figure.

milan_seq_tb compares the outputs with a model that counts the rising clock edges seen since en
rose. en_a follows the two synchroniser stages, and the count starts on the edge after en_a and
stops at 120.

| Output | Expected, in edges since en rose |
|---|---|
| en_a | high from edge 2 |
| hold_cm_n | high from edge 32 (count 30) |
| hold_dm_n | high from edge 47 (count 45) |
| ready | high from edge 122 (count 120) |

With en low every output is at its reset value. The bench checks:

- every output a quarter period after each rising clock edge,
- every output 1 us after each en edge, so the asynchronous clear is seen without a clock,
- that no output changes more than 1 us after the last rising clock edge or falling en.

en is dropped at every phase of the wake-up and raised again: after 0 and 1 edges (before
en_a), 2 (en_a just raised), 15, 31 and 32 (around the hold_cm release), 40, 46 and 47
(around the hold_dm release), 100, 121 and 122 (around ready) and 300 (past the 7-bit wrap). It
stays low from less than a period, with no clock edge, up to five periods. A full wake closes
the run. en never moves within 1 us of a clock edge, because the synchroniser's outcome there
is a race in simulation.

Each netlist gives 1042 samples and 0 failures.

## Reset test

milan_seq_reset_tb holds two instances of milan_seq alone, without the co-simulation wrapper, so
every flop starts at x and only en can clear it.

- In the first, en goes from x to 0 at 10 us, before the first clock edge, as it does while
  vddd ramps up.
- In the second, en is high from the start with the clock running. The synchroniser fills with
  ones while the counter stays unknown, and en falls after five edges.

From its own en fall, each instance is sampled 1 us after every en fall and a quarter period
after every clock edge, through a full wake, a second drop and 60 ms more. Any output at x or z
in a sample counts once. Each netlist gives 399 samples and 0 unknown outputs. The wrapper's
initial block is needed only because the compiled model sees no edge at time zero.

## Planted fault

tests/faults/hold_release_swapped.patch decodes each hold line from the other's count, so the
differential switches open at count 30, before the common-mode switches. signoff's faults
check plants it in a copy of the project, where the row logic_bench fails with logic.failures =
228 (114 on each netlist).

## OpenROAD flow

The command bench `flow` (flow/run.sh, `make flow`) runs the kit's stock ORFS flow on milan_seq
with flow/config.mk and flow/constraint.sdc, then the kit's own KLayout DRC deck on the routed
GDS, then OpenSTA once at each corner. It works in the signoff run folder, or in build/flow under
`make flow`, and the routed GDS is results/ihp-sg13g2/milan_seq/base/6_final.gds there. The flow
runs on two cores.

- Both Liberty corners are loaded during repair: slow (1.08 V, 125 C) and fast (1.32 V, -40 C),
  which bracket the specification's supply and temperature range. HOLD_SLACK_MARGIN is 0.1 ns.
- The clock is the real 1 kHz (1e6 ns). Input and output delays are 20% of the period, en
  included, with an sg13g2_buf_1 driving each input and 10 fF on each output.
- The derate is 5%: 0.95 on early and 1.05 on late cell and net delays.
- The clock tree uses clusters of 8 and a buffer distance of 100 um, because Liberty's fanout
  limit of 8 binds the tree as well.
- Tracks on Metal1 to Metal5 have pitches of 0.48 um in x and 0.42 um in y, and global routing
  uses a layer adjustment of 0.3.
- The fill cells include no decap cells.

en is asynchronous. Its input delay keeps the clear and release of every flop under recovery
and removal checks. A release close to a clock edge is covered by the synchroniser, since every
other flop loads its reset value again until en_a has been high for one edge.

Each corner is timed in its own OpenROAD session, with that corner's Liberty, the routed
database, the project's SDC with propagated clocks and the flow's OpenRCX parasitics. The run
fails if check_setup finds anything untimed. The platform has one extraction rules file, so the
parasitics are the same at both corners. A corner's figure is the worst of its setup and hold
slack, recovery and removal included.

The kit's deck (run_drc.py of the IHP SG13G2 kit) runs with its full rule set, the extra rules
included, in two parts at a time (`--mp=2 --density_thr=1`), and writes its merged report to
drc/6_final_milan_seq_full.lyrdb in the run folder. We run it instead of the flow's `make drc`,
which runs only the platform's minimal deck. The routed GDS holds its pins on the kit's pin
datatype (2), so the deck reads it as written. run_drc.py exits with 1 both for violations and
for some failures, and in parallel parts it only logs a part that crashed, so the bench fails
when the log names an exception, the exit code is above 1 or the merged report is missing.

The violation count adds the detailed router's DRC errors, the antenna nets and pins that
check_antennas finds after routing, and every item of the kit's deck except the chip fill rules
below. A 96 um block cannot meet a chip's density and coverage on its own, and chip fill meets
them, so these minimums are left out by rule name:

| Rules | Check |
|---|---|
| AFil.g, GFil.g | global density of Activ and GatPoly, minimum |
| M1.j, M2.j, M3.j, M4.j, M5.j | global density of Metal1 to Metal5, minimum |
| TM1.c, TM2.c | global density of TopMetal1 and TopMetal2, minimum |
| AFil.g2, M1Fil.h, M2Fil.h, M3Fil.h, M4Fil.h, M5Fil.h | coverage of Activ and Metal1 to Metal5 in any 800 um window, minimum |

Fill only adds shapes, so it cannot repair a maximum. The maximum density and coverage rules
(AFil.g1, AFil.g3, M1.k to M5.k, M1Fil.k to M5Fil.k, TM1.d, TM2.d, LBE.i) are counted like every
other rule. The bench prints the number of items left out on a line of its own.

Results of `make flow` on 2026-12-25. `signoff sim signoff/milan.toml flow` on the same day gave
the same figures in 91 s, of which the kit's DRC took 50 s.

| Figure | Limit | Result |
|---|---|---|
| slack_slow_ns (hold; setup 799998.95) | at least 0 | 0.3016 |
| slack_fast_ns (hold; setup 799999.83) | at least 0 | 0.1268 |
| violations | 0 | 0 |
| fill rules left to chip fill | | 9 (AFil.g, GFil.g, M1.j to M5.j, TM1.c, TM2.c) |
| cells, fill aside | | 56 (12 flops, 3 clock buffers, 5 port buffers, 1 buffer added at placement, 1 tie cell) |
| cell area | | 1014.2 um2 |
| die | | 96.4 by 96.4 um |
| run time, two cores | | 110 s, of which the kit's DRC 63 s |

The coverage rules flagged nothing on the block, although its densities lie far below their
minimums (Metal2 1.9%, Metal4 0.6%). We did not look further, since they are left to chip fill.
The flow's repair found no hold violation, so no hold buffer was inserted.
