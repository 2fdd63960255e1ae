# MILAN mains tolerance

Mains pickup larger than the EEG is the case MILAN is built for. In small signal the notch puts
60 Hz more than 40 dB below the passband, but each OTA delivers at most about 0.86 nA a side, so
the ladder clips near 100 mVpp of differential input at 60 Hz (MILAN, "Ports"). We measure what
a large 60 Hz tone does to a small 10 Hz tone beside it: the change in 10 Hz gain, the products
that fall into the band, and how far the 60 Hz tone itself is still rejected. No row judges these
figures, and CI never runs the bench.

## Bench

The deck (benches/tolerance.sp) drives the trimmed core through the same 10 kohm source and 2 pF
load as the edge and HD3 benches:

- The core is trimmed at 27 C and measured at the corner's temperature.
- The differential source is 20 mVpp at 10 Hz in series with a 60 Hz tone of `a60` (Vpp
  differential, 50 mVpp by default). Both start at zero phase at 0 s.
- An .ac run of the trimmed core at 10 Hz gives the reference gain.
- A transient to 0.4 s (gear, reltol 1e-3, largest step 20 us, as in the HD3 bench) saves only
  the source node and the two outputs.
- The post script reads the tones over the 0.1 s period from 0.3 s, which holds whole periods
  of every tone. It reuses the tone measurement of the whole-circuit and HD3 benches.

Every figure comes from that run's transient, except the reference gain, which comes from its
.ac run. Amplitudes are peak values of the differential signal.

| Figure | Unit | Definition |
|---|---|---|
| gain10_change_db | dB | 10 Hz output over 10 Hz input in the transient, against the .ac gain at 10 Hz |
| im40_dbc | dBc | output at 40 Hz (60 Hz minus twice 10 Hz) against the 10 Hz output |
| hd3_dbc | dBc | output at 30 Hz against the 10 Hz output |
| rej60_tone_db | dB | 60 Hz output against the 60 Hz input (negative when rejected) |
| gain10_ac_db | dB | .ac gain at 10 Hz, the reference |
| in10_mv, in60_mv | mV | input tones at 10 and 60 Hz |
| out10_mv, out60_uv | mV, uV | output tones at 10 and 60 Hz |
| out30_uv, out40_uv | uV | output products at 30 and 40 Hz |

Note that the 30 Hz line holds the third harmonic of 10 Hz and also the product of 60 Hz minus
three times 10 Hz.

## Running

`make tolerance` runs the bench at tt_1v20_27c and at ss_1v08_0c with 50, 100, 200 and 300 mVpp
of 60 Hz. Each amplitude is its own run of one ngspice thread, TOLERANCE_JOBS of them at a time
(4 by default), and the two corners run one after the other into build/tolerance/CORNER. The
last step, doc/tolerance.py, fills the table below from signoff's line for each run and from the
figures in the run's folder. A bench that no row uses leaves no values in signoff's spec tables,
so those are not read. A run that failed is listed with signoff's reason.

One amplitude at one corner:

    signoff sim signoff/milan.toml tolerance --corner tt_1v20_27c --at a60=50m -j 1

## Run length

We tried three ways to shorten a run, at tt with two runs at a time on a shared machine, so the
wall times are rough. Each includes the trim search, and each setting was read over every 0.1 s
period of a longer transient. These runs were made on 2026-12-25 on the extracted OTA cell, with
the deck of commit f3bed4d changed only in its tran line and its a60, and in one run each in its
reltol or its saved nodes.

| a60 (mVpp) | Largest step | reltol | Stop (s) | Wall time (s) |
|---|---|---|---|---|
| 50 | 20 us | 1e-3 | 0.55 | 530 |
| 50 | 50 us | 1e-3 | 0.55 | 187 |
| 50 | 100 us | 1e-3 | 0.55 | 123 |
| 50 | 20 us | 1e-4 | 0.45 | 353 |
| 300 | 10 us | 1e-3 | 0.4 | 461 |
| 300 | 20 us | 1e-3 | 0.4 | 290 |
| 300 | 20 us | 1e-3 | 0.7 | 453 |
| 300 | 100 us | 1e-3 | 0.4 | 129 |

Figures over the period from 0.3 s:

| a60 (mVpp) | Largest step, reltol | gain10_change_db | im40_dbc | hd3_dbc | rej60_tone_db |
|---|---|---|---|---|---|
| 50 | 20 us, 1e-3 | -0.0085 | -68.1 | -64.0 | -44.10 |
| 50 | 50 us, 1e-3 | -0.0052 | -58.2 | -66.4 | -44.23 |
| 50 | 100 us, 1e-3 | -0.0085 | -65.0 | -62.8 | -44.12 |
| 50 | 20 us, 1e-4 | -0.0085 | -72.3 | -70.4 | -44.09 |
| 300 | 10 us, 1e-3 | -5.214 | -38.3 | -57.9 | -48.92 |
| 300 | 20 us, 1e-3 | -5.208 | -37.5 | -65.1 | -48.94 |
| 300 | 100 us, 1e-3 | -5.211 | -36.0 | -48.8 | -48.92 |

What we found:

- Settling. The products reached their floor only in the period from 0.25 s (at 50 mVpp the
  40 Hz product read -55 dBc from 0.2 s), and the 60 Hz output still read 0.1 dB high there
  against every later period. At 300 mVpp the 40 Hz product was still 0.5 dB off from 0.25 s.
  From 0.3 s on, the 10 Hz gain change held within 0.01 dB and the 60 Hz figure within 0.03 dB
  from period to period. A second period changed them by under 0.01 dB and did not steady the
  products at the floor, so one period is read.
- Step. The 10 Hz gain change and the 60 Hz figure hold within 0.01 dB and 0.14 dB over every
  setting. The 40 Hz product at 300 mVpp, the only product clear of the floor, moves by 1.5 dB
  from 20 to 100 us and by 0.8 dB from 20 to 10 us. We keep 20 us, as in the HD3 bench.
- Saved nodes. The deck saves three nodes. Saving every node took 59 s against 57 s at 100 us
  to 0.4 s, and 491 MB against 374 MB of memory, so the time is not in the output.

The transient ends at 0.4 s, against 0.45 s in the HD3 bench and 0.55 s in our first runs. The
run of the table below, at 50 mVpp, took 4.6 minutes.

## Results

<!-- tolerance: generated by doc/tolerance.py -->
From `signoff sim signoff/milan.toml tolerance --corner tt_1v20_27c --at a60=50m -j 1` of commit f3bed4d, run from 2026-12-25 09:09:51 to 2026-12-25 09:14:25 (5 minutes of wall time, 1 run at a time). The core is simulated with the extracted OTA cell, and the bias, reset switches, level shifters and ladder capacitors as schematics.

| Corner | 60 Hz in (mVpp) | Run | Trim code | 10 Hz gain change (dB) | IM at 40 Hz (dBc) | HD3 at 30 Hz (dBc) | 60 Hz out against in (dB) | 10 Hz out (mV) | 30 Hz out (uV) | 40 Hz out (uV) | 60 Hz out (uV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_1v20_27c` | 50 | 5 min | 7 | -0.0085 | -68.1 | -64.0 | -44.10 | 9.4729 | 6.00 | 3.74 | 156.0 |

Runs that failed or were not run:

None.
<!-- end tolerance -->

## Notes

- The products at 30 and 40 Hz with 50 mVpp of 60 Hz, and at 30 Hz with 300 mVpp, lie at the
  transient's numerical floor, which is about -60 to -72 dBc at reltol 1e-3. They jump by several
  dB from one period to the next and from one step to another, and a tighter reltol moved them
  down. Such a figure is an upper bound only.
- A transient with 100 mVpp or more of 60 Hz has run past 30 minutes on this core, so the bench
  may take two hours a run. Here, 300 mVpp at tt took under 5 minutes to 0.4 s. The ss corner
  has not been timed yet.
- With 300 mVpp of 60 Hz at tt the 10 Hz gain fell by 5.2 dB, the 40 Hz product rose to about
  -37 dBc and the 60 Hz tone was still 48.9 dB down, so the clipping compresses the whole signal
  rather than letting 60 Hz through.
