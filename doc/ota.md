# milan_ota characterisation

milan_ota is the differential-difference OTA of every ladder node, with its CMFB amplifier and
25 pF of cap_cmim a side. Each input pair is a multi-tanh doublet: two PMOS sub-pairs in weak
inversion with a 4:1 width ratio in opposite senses, each on its own 10 nA tail copied from vbp.
The two pairs' drain currents (20 nA a side) are summed in an NMOS diode of eleven 2 um fingers
and divided by eleven into a one-finger sink, which gives the half-circuit Gm of 20 nS. Sinks and
diodes are stacks of eight 10 um devices, and the output sources (set by the CMFB loop) stacks
of eight 4 um by 10 um PMOS, to keep their flicker noise down. The CMFB amplifier is two PMOS
pairs comparing each output with vcm; it drives a PMOS diode whose mirror is the output source.
The cell holds 76 transistors.

## Results

Figures from the schematic, by `make ota` (signoff sim on benches ota_gm, ota_noise and
ota_hd3, each with an ideal 10 nA into the bias interface's two reference diodes). Gm is the
half-circuit figure, twice i(outp)/v(inap,inan) into a short. The noise factor is the output
current noise density of one side over 4kT Gm.

| Figure | tt, 1.2 V, 27 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | Target |
|---|---|---|---|---|
| Gm (nS) | 19.47 | 21.17 | 16.96 | 20 at tt |
| DC gain into 2.6 pF a side (dB) | 44.1 | 45.3 | 39.4 | 40 |
| Output resistance (Gohm a side) | 8.2 | 8.7 | 5.5 | 5 |
| Supply current (nA) | 73.2 | 72.8 | 75.6 | 140 |
| Least tail VSD minus VDSsat (mV) | 317 | 164 | 483 | 50 |
| Output common mode minus vcm (mV) | 20 | 15 | 24 | |
| Noise factor at 10 Hz | 14.9 | not run | 14.9 | 5 |
| White noise factor | 6.4 | not run | 7.1 | 5 |
| Flicker corner (Hz) | 12.6 | not run | 10 | 5 |
| HD3, one pair at 10 mV peak, 10 Hz (dBc) | -79.5 | -78.7 | not run | -56 |

## Notes

- The headroom at ss, 1.08 V, 0 C is 164 mV above VDSsat on the worst tail, so the tails stay
  saturated where the trim is held across temperature.
- Gm at ff, 70 C is 13% below tt with the same 10 nA, because the pairs' gm falls with
  temperature at constant current. In the filter the bias current rises with temperature
  (n UT ln K / R), and the trim at 27 C absorbs the process part.
- The noise factor misses its target of 5. The output branches carry 1.8 nA, and in weak
  inversion their shot noise alone gives a white factor near 4; flicker noise of the output
  sources and sinks adds to it below 12 Hz. A 2:1 doublet (fifteen-finger division) lowered
  the integrated input noise of the OTA by 21% but gave HD3 of -55.1 dBc at ss, 0 C, so the 4:1
  doublet is kept. Design failures, section "Noise row missed", lists the attempts.
- The DC gain at ff, 70 C is 0.6 dB short of the 40 dB design target. The design review found
  the ladder sound with OTA gain down to 34 dB.
