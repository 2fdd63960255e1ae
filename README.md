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
side.

```
            vcm (0.45 V)                                         trim[3:0]
             |                                                       |
 inp/inn --> OTA1 -> n1 --C2-- n3 --C4-- n5 ---------> outp/outn     milan_bias --> vbp, vbn
             ^  |      \     /  \     /  |                           ^ en_a
             |  v       OTA3      OTA5 <-+ (self: RL)                |
             L2: OTA2 (n1 - n3)   L4: OTA4 (n3 - n5)             milan_shift (vddd to vdd)
  milan_reset on every node pair: p,n to vcm (hold_cm), p to n (hold_dm)      ^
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

RESULTS_TABLE

## Use

The whole circuit at the typical corner (wake-up through the sequencer, then a 10 Hz and a
60 Hz tone):

    make tt

The tests, as CI runs them (unit tests, the sequencer's co-simulation smoke test, and the
whole sign-off):

    make test

The project needs `signoff`, the sign-off command installed on the design machines, besides
ngspice 45 with Verilator (for d_cosim), the IHP SG13G2 kit under `PDK_ROOT`, and Python with
the packages in requirements.txt. Only a run whose last line reads SIGNOFF PASS is signed off.
What is not met yet is listed, with its figure and reason, in signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file: milan_ota, milan_bias, milan_shift, milan_reset (leaf cells), milan_ladder, milan_core, and the sequencer's co-simulation subcircuit |
| rtl/ | milan_seq.sv and its single-vector wrapper for d_cosim |
| milan/ | the benches' measurements and trim search (Python) |
| benches/ | the OTA characterisation decks |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests and the co-simulation smoke deck |
| doc/ | design review, OTA characterisation, design failures |
