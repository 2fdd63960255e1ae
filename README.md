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
side. In power-down every bias node is clamped, and the reset switches also hold each node pair
at vcm whenever en_a is low (pd).

```
            vcm (0.45 V)                                         trim[3:0]
             |                                                       |
 inp/inn --> OTA1 -> n1 --C2-- n3 --C4-- n5 ---------> outp/outn     milan_bias --> vbp, vbn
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
| inp, inn | input | analog | from the instrumentation amplifier, common mode vcm |
| outp, outn | output | analog | filter node n5, common mode vcm; see the load limit below |
| en | input | vddd | enable, asynchronous; low holds the sequencer in reset; low while vddd ramps up |
| clk | input | vddd | 1 kHz |
| trim[3:0] | input | vddd | static current trim, factor 0.76 + 0.04 x code; change only while en is low |
| ready | output | vddd | high once the output has settled, 121 to 122 ms after en |

The outputs are the ladder's last node and its termination, with about 50 Mohm a side. Each
output may drive only MOS gates: at most 2 pF a side, no resistive or switched-capacitor
input, and at most 10 pA of leakage a side. A 1 Mohm load to common mode would take the gain
to -34 dB.

## Results

Figures from the schematic (no layout is drawn yet). The noise, HD3, supply, CMFB and mismatch
rows are from `signoff run signoff/milan.toml` of 2026-12-24, which ended SIGNOFF OPEN in
11 minutes on 8 cores. The power-down clamps of the bias and the reset cells came after that
run, so the other rows are from `signoff sim signoff/milan.toml BENCH` of the present schematic
at each corner. Each bench trims the core at 27 C (the code whose edge is nearest 45 Hz, found
by bisection because the edge rises with the code) and then measures at the row's temperature.
Trim codes: 8 at tt, 13 at ss, 2 at ff. Corners: tt 1.2 V 27 C, ss 1.08 V 0 C, ff 1.32 V 70 C;
the edge and rejection rows also run each corner at 0, 27 and 70 C.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| edge, -3 dB relative to 10 Hz, 0 to 70 C (Hz) | 40 to 50 | 45.3 to 46.2 | 44.3 to 44.8 | 44.2 to 46.7 | met |
| rejection at 60 Hz, least of 0 to 70 C (dB) | at least 30 | 43.8 | 43.3 | 42.0 | met |
| rejection at 60 Hz, 30 mismatch samples at tt (dB) | at least 30 | 41.3 least | | | met |
| input-referred noise, 0.5 to 40 Hz (uVrms) | at most 40 | 53.4 | 51.6 | 58.1 | missed, pending |
| HD3, 20 mVpp at 10 Hz (dBc) | at most -50 | -72.5 | -70.9 | -72.2 | met |
| active supply current (uA) | at most 1.5 at tt | 0.453 | 0.435 * | 0.527 * | met |
| power-down current (nA) | at most 50 at ff | 2.00 * | 0.57 * | 21.0 | met |
| ready after en, whole circuit (ms) | at most 150 | 121.25 | 121.25 | 121.25 | met |
| settling error when ready rises (mV) | at most 0.5 | 0.096 | 0.036 | 0.120 | met |
| whole circuit, 60 Hz tone against 10 Hz tone (dB) | at least 30 | 44.7 | 43.1 | 41.6 | met |
| CMFB phase margin, least of five loops (deg) | at least 60 | 88.6 | 88.7 | 88.9 | met |
| bias start-up to 2% (ms) | at most 20 | 0.12 | 0.15 | 0.10 | met |
| stretch: least rejection 59 to 61 Hz (dB) | at least 40 | 43.3 | 43.3 | 36.4 | missed at ff |
| stretch: HD3, 30 mVpp at 10 Hz (dBc) | at most -50 | -69.3 | -69.6 | -69.6 | met |
| model agreement, sequencer bench and flow | | | | | not built, pending |

\* Outside the row's corner: `signoff sim signoff/milan.toml supply` at ss_1v08_0c and
ff_1v32_70c of the sign-off run's schematic, and `powerdown` at tt_1v20_27c and ss_1v08_0c of
the present one.

Known limits of this first cut:

- The edge rises 5.1% from 27 C to 70 C at ff, against 2.0% at tt, which leaves 60 Hz 42.0 dB down
  there. The 30 mismatch samples that `signoff sim signoff/milan.toml ac --corner ff_1v32_70c`
  also runs at ff, 70 C, with the bias before its p2d clamp, reached down to 26.4 dB in 4 of 30;
  the specification's mismatch row sits at the typical corner, where the least is 41.3 dB.
- The noise row is missed by 29% to 45%; signoff/pending gives the figures and the attempts.
- The OTA cell is not drawn; every figure is from the schematic with estimated wire loads.

## Use

The whole circuit at the typical corner (wake-up through the sequencer, then a 10 Hz and a
60 Hz tone):

    make tt

Each block's shortest bench at the crossings outside the corners (ss hot, ff cold, ff hot at
1.08 V, passives crossed, vdd and vddd crossed, source common mode 50 mV off vcm), run before the
corners count as closed and never in CI. It takes about half an hour with two simulations at a time
and rewrites doc/crossings.md:

    make crossings

The tests, as CI runs them (unit tests, the sequencer's co-simulation smoke test, and the
whole sign-off):

    make test

Both commands work in a fresh clone. They create the Python environment in .venv from
requirements.txt and build the sequencer's co-simulation library in build/cosim before the
first simulation, and put .venv/bin first on PATH for the benches, so the system Python needs
no packages of its own. The project needs `signoff`, the sign-off command installed on the
design machines, ngspice 45, Verilator (for d_cosim), g++, make, python3 with its venv module,
and the IHP SG13G2 kit under `PDK_ROOT`. On the design machines ngspice, signoff and Verilator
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
| milan/ | the benches' measurements and trim search (Python) |
| benches/ | the OTA characterisation decks |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests and the co-simulation smoke deck |
| doc/ | design review, OTA characterisation, sequencer, design failures, crossings (with their configuration and the script that writes the note) |
