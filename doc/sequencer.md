# milan_seq

milan_seq is the wake-up sequencer in the vddd domain, clocked at 1 kHz. en passes a two-stage
synchroniser whose flops clear asynchronously while en is low. The second stage drives en_a
directly, so the bias starts 1 to 2 ms after en. A 7-bit counter then counts clock edges and
stops at 120. The hold and ready outputs are flops loaded from the counter's next value, so
each switches on the edge where the counter reaches its count and none can glitch. en low
clears every flop at once, so all outputs return to reset without a clock.

| Port | Direction | Reset (en low) | Function |
|---|---|---|---|
| clk | input | | 1 kHz clock |
| en | input | | enable, asynchronous, active high |
| en_a | output | 0 | bias enable, second synchroniser stage |
| hold_cm | output | 1 | p and n of every node to vcm, released at count 30 |
| hold_dm | output | 1 | p to n of every node, released at count 45 |
| ready | output | 0 | raised at count 120 |

Yosys (`read_slang rtl/milan_seq.sv; synth -top milan_seq`) maps it to 51 cells, 12 of them
flops.

## Co-simulation

The wrapper milan_seq_cosim has one input vector `in_vec = {en, clk}` and one output vector
`out_vec = {en_a, hold_cm, hold_dm, ready}`, and the d_cosim instance lists the bits most
significant first. `make cosim` builds build/cosim/milan_seq_cosim.so with `ngspice vlnggen`
in about 13 s. spice/milan_seq_dig.spice holds the bridges and the d_cosim instance as the
subcircuit `milan_seq_dig vddd vss en clk en_a hold_cm hold_dm ready`.

- Input bridges switch at vddd/2 with 100 ns delays, d_cosim adds 200 ns, and the output
  bridges ramp in 200 ns to the parameter vddd. The vddd pin carries no current.
- d_cosim starts every output at 0 V in the operating point. The wrapper's initial block loads
  the hold flops with 1, because the compiled model sees no falling edge on en at time zero;
  both hold lines are high 0.4 us after the start.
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

The self-checking bench against a reference model, the Icarus reset test and the OpenROAD
flow are not built yet; signoff/pending lists them.
