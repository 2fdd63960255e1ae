# Filter model

The model is the differential half-circuit of the ladder, solved in the frequency domain with
numpy. Its topology and passive elements are read from spice/milan_ladder.spice, and every other
number comes from block simulations of milan_ota and milan_bias at the corner. It predicts the
response, the trim code, the input-referred noise and, in the records below, what the bench rows
cannot afford to sweep. The bench `model` (python3 -m model.bench) builds it at each corner and
compares it with the core's .ac and .noise, and the specification holds the two within 3 dB on
60 Hz rejection (row model_agreement).

## Equations

The unknowns are the p-side voltages above vcm of the six nodes (in, n1, l2, n3, l4, out), which
are half the differential voltages. At each frequency the model solves

    Y(s) x = J,    s = j 2 pi f,    H(f) = 2 x_out / v_sig

where J holds the source, v_sig/2 through the fixture's 10 kohm, at node in. Every element and OTA
is stamped on both sides and the two KCL rows of each node are averaged. For a symmetric ladder
this gives exactly the differential-mode equations, and the netlist reader refuses a ladder
whose elements have no mirror image.

Each OTA k reads node a on pair A and node b on pair B, with the senses sa and sb in which its
inputs are wired (pair B is crossed, so sb = -1), and drives node o with sense so. It adds to Y:

    Y[o, a] -= so sa gmA exp(-s tauA)        Y[o, o] += gout + s Cout
    Y[o, b] -= so sb gmB exp(-s tauB)
    Y[a, a] += ginA + s CinA                 Y[a, b] += sa sb (gAB + s CAB)
    Y[b, b] += ginB + s CinB                 Y[b, a] += sa sb (gBA + s CBA)

OTA5 reads its own node on pair B, which gives the ladder's termination. The ladder's cap_cmim
(grounded and floating) and cparasitic wire loads are stamped as capacitors, and the fixture adds
1/(10 kohm) at in and 2 pF at out.

Each OTA's noise is a current gmA v_n between its outputs, where v_n is its differential input
noise referred to pair A, with S_n(f) = Sw (1 + fc/f). The input-referred density is

    S_in(f) = sum over k of |Z_out,k(f)|^2 gmA^2 S_n(f) / |H(f)|^2  +  4kT (2 x 10 kohm)

with Z the column of Y^-1 that OTA k's current drives. The figure is integrated over the .noise
points of the noise bench (dec 20 from 0.5 to 40 Hz) the way ngspice integrates inoise_total:
each source's output density (white and flicker part of each OTA, and the resistors) as a power
law between points, and each interval referred to the input by the power gain at its upper
point. That rule reads above a power-law integral of the input-referred density where the gain
falls steeply at the top of the band, by 0.5% on the design and by 14% under the planted fault below, and the model follows it
so that it can be compared with the noise bench.

The figures are read as milan/bench.py reads them, with milan/measure.py on the same sweeps. The
edge is the first point 3 dB below the gain at 10 Hz on dec 100 from 1 to 200 Hz, the rejection
is the gain at 10 Hz over the gain at 60 Hz on lin 21 from 59 to 61 Hz, and the least rejection
over that band is taken on the same points. The trim code is found by the benches' bisection
(measure.search_code) on the model's 27 C edge on dec 100 from 10 to 200 Hz. The sweeps are
spaced as ngspice 45 spaces them.

## Parameters

The bench writes every fitted parameter to model_parameters.json in its run folder and builds the
model from that file through its loader, which refuses a missing, unreadable or incomplete file.
The file holds one set of OTA parameters per temperature and trim code, the value of every
element geometry of the ladder, and the fitted noise at the compared code.

| Parameter | Meaning | Source |
|---|---|---|
| gmA, gmB | half-circuit Gm of each pair (signed) | pair driven differentially, outputs into a differential short, 2 i(short) at 10 Hz |
| tauA, tauB | excess phase of Gm as a delay | phase of the same current at 45 Hz |
| gout, Cout | output admittance a side, the cell's own plates included | 1 V ac between the outputs, inputs at vcm, i(outp)/v(outp) at 45 Hz |
| ginA, CinA, ginB, CinB | input admittance a side | current into inap (inbp) over its voltage at 45 Hz |
| gAB, CAB, gBA, CBA | coupling between the pairs' inputs | current into the undriven pair's inputs at 45 Hz |
| element values | every cap_cmim and cparasitic geometry of the ladder | each alone on an ac source at 45 Hz, with the corner's capacitor models |
| Sw, fc | OTA input noise, white level and flicker corner | .noise of the short's current from 0.5 to 40 Hz, referred to pair A by gmA, least squares in relative error |
| ladder | nodes, OTA wiring, element geometries | spice/milan_ladder.spice |
| fixture | 10 kohm a side, 2 pF a side | milan/bench.py, the ac bench's own fixture text |

Every OTA deck holds milan_bias with its level shifters at the code, exactly as in the core, and
five milan_ota cells on vbp. Three are measured (pair A, pair B, output) and two are idle,
because vbp carries the gate leakage of every OTA on it and moves by about 1 mV with the count.
The 27 C decks are run only for the codes that the bisection visits and for the transistors'
trim code, and the decks at the corner's temperature only for the transistors' trim code. A deck
whose operating point needs ngspice's transient fallback is repeated with tighter absolute or
relative tolerance, and the bench prints the setting it used. The bench prints each parameter
group's source, the values at the compared code and each node's capacitance.

A few effects are left out, and were measured small at tt in development decks:

- The reset switches (milan_reset), whose off-state channel and junction leakage the model does
  not carry.
- The transfer from an OTA's output back into its inputs, 0.4 to 0.6 fF.
- The frequency dependence of the input admittance below about 5 Hz. When both pairs are driven
  in the same sense, their input admittance has a pole near 0.3 Hz. Above 5 Hz it is flat within
  1%, and it only enters the noise transfer below 5 Hz.
- The correlation of the bias noise among the five OTAs, which share vbp. The model adds the
  OTAs' noise in power, and its noise agrees with the transistors' within 0.2% (next section).
- The common mode and the CMFB loops.

## Model against transistors

The bench trims the core with the benches' bisection and compares the model with the
transistors at the code found there, which is the code a trimmed part runs at. The model's own
trim code is printed beside it.

The table is from `signoff sim signoff/milan.toml model --corner CORNER --samples 0 -j 1`, run of
2026-12-24 on the extracted OTA cell, when both columns of a corner were still at the model's
code. At tt and ff the two codes agree. The runs of 2026-12-25 at the transistors' code (`-j 2`)
gave the same figures at tt (rej60_err_db 0.0010, 41 s). At ss, code 12, the model read an edge
of 45.76 Hz against 45.72 Hz, 43.88 dB against 43.84 dB at 60 Hz and 26.62 uVrms against 26.61
uVrms, with rej60_err_db 0.038 (79 s).

| Figure | tt model | tt transistors | ss model | ss transistors | ff model | ff transistors |
|---|---|---|---|---|---|---|
| trim code at 27 C | 7 | 7 | 11 | 12 | 3 | 3 |
| edge (Hz) | 44.77 | 44.78 | 44.27 | 44.26 | 44.71 | 44.74 |
| rejection at 60 Hz (dB) | 43.552 | 43.551 | 43.909 | 43.919 | 44.293 | 44.301 |
| least rejection 59 to 61 Hz (dB) | 43.55 | 43.55 | 43.51 | 43.51 | 43.38 | 43.41 |
| noise 0.5 to 40 Hz (uVrms) | 28.94 | 28.91 | 27.24 | 27.22 | 33.67 | 33.72 |
| rej60_err_db | 0.0010 | | 0.0099 | | 0.0080 | |
| run time (s) | 71 | | 123 | | 62 | |

At ss the two codes differ although the edges agree within 0.1%. At 27 C the model put code 11 at
44.28 Hz and code 12 at 45.75 Hz, the transistors 44.24 Hz and 45.71 Hz, so both codes lie within
0.05 Hz of the same distance from 45 Hz and the model's 0.04 Hz tips the choice. The model's
noise is within 0.2% of the transistors'.

## Records

`make model-records`, run of 2026-12-24 (started 17:35), all from the model. For each corner it
first runs 30 mismatch samples of ota_gm (`signoff sim signoff/milan.toml ota_gm --corner CORNER
--samples 30 --schematic`) and then the bench model_records, which characterises all 16 codes at
0, 27 and 70 C and the noise at the held code at each temperature. The first run stopped at ff
on an operating point at 0 C, code 1 (design failures, "Bias operating point only by the
transient fallback"), and ff was run again with `make build/model/records_ff_1v32_70c.log` after
the fix. The tables are copied from the bench's log (build/model/records_CORNER).

### Trim across temperature

The code is chosen at 27 C and held. "Code if trimmed here" is the code that the same search
would choose at that temperature.

| Corner | Temperature (C) | Code if trimmed here | Edge, code held (Hz) | Rejection at 60 Hz (dB) | Least 59 to 61 Hz (dB) | Noise (uVrms) |
|---|---|---|---|---|---|---|
| tt, code 7 | 0 | 7 | 44.78 | 43.56 | 43.55 | 27.46 |
| | 27 | 7 | 44.77 | 43.55 | 43.55 | 28.94 |
| | 70 | 7 | 45.26 | 43.89 | 43.56 | 31.46 |
| ss, code 11 | 0 | 11 | 44.27 | 43.91 | 43.51 | 27.24 |
| | 27 | 11 | 44.28 | 43.89 | 43.51 | 28.64 |
| | 70 | 11 | 44.77 | 43.57 | 43.52 | 30.78 |
| ff, code 3 | 0 | 3 | 44.27 | 43.49 | 43.41 | 28.21 |
| | 27 | 3 | 44.18 | 43.47 | 43.38 | 29.94 |
| | 70 | 3 | 44.71 | 44.29 | 43.38 | 33.67 |

The code would not change at any of the three temperatures, and the edge moves by at most 1.2%
from 0 to 70 C.

### Noise spectrum

Input-referred density at tt, 27 C, code 7, with each source's share of it. OTA1, OTA3 and OTA5
make the noise below 10 Hz, where flicker noise dominates, and OTA2 and OTA4 take over near the
edge. The other corners have the same shape (ss 3.9 uV/rtHz at 10 Hz, ff 4.9 uV/rtHz).

| Frequency (Hz) | Density (nV/rtHz) | OTA1 | OTA2 | OTA3 | OTA4 | OTA5 | flicker, all OTAs |
|---|---|---|---|---|---|---|---|
| 0.5 | 11600 | 33.3% | 0.0% | 33.3% | 0.0% | 33.3% | 91.4% |
| 1 | 8546 | 33.3% | 0.0% | 33.3% | 0.1% | 33.2% | 84.2% |
| 2 | 6501 | 33.4% | 0.1% | 33.2% | 0.4% | 32.9% | 72.7% |
| 5 | 4870 | 33.5% | 0.6% | 32.6% | 2.3% | 31.0% | 51.6% |
| 10 | 4171 | 33.9% | 2.5% | 30.0% | 9.3% | 24.3% | 34.7% |
| 20 | 3860 | 32.7% | 12.0% | 17.7% | 33.0% | 4.6% | 21.0% |
| 39.7 | 5605 | 13.9% | 60.3% | 9.2% | 1.5% | 15.1% | 11.8% |

The source resistors carry less than 0.05% everywhere.

### Gm mismatch

1000 draws of all ten pairs' Gm, each independently normal with the relative spread of the
ota_gm samples, seed 20261224. Each draw is trimmed at 27 C by the model and measured at the
corner's temperature. Only Gm varies. The capacitors, the bias (common to all five OTAs, so
taken up by the trim) and the ports' admittances stay at their nominal values.

| Corner | Gm spread (1 sigma) | Samples used | Edge (Hz), least to most | Rejection at 60 Hz (dB), least / mean | Least 59 to 61 Hz (dB), least | Draws below 30 dB |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.64% | 26 of 30 | 44.19 to 45.81 | 41.36 / 43.59 | 41.33 | 0 |
| ss, 0 C | 0.83% | 28 of 30 | 44.26 to 45.74 | 40.72 / 43.81 | 40.65 | 0 |
| ff, 70 C | 0.69% | 30 of 30 | 44.50 to 46.57 | 41.94 / 45.50 | 38.34 | 0 |

The samples left out are named by the bench. At tt four samples read Gm of 0.04 to 6.3 nS, and
at ss one read 0.04 nS and one failed in ota_gm's supply-current transient. In those samples
ota_gm's differential short forces the cell's offset current through output branches that carry
0.75 nA and cuts them off. In the ladder the offset goes into node voltages instead, so we read
these as a limit of the ota_gm fixture rather than of the cell, and leave them out of the
spread. This was not checked further, and it is listed as open below.

## Planted fault

tests/faults/vbp_diode_one_short.patch takes one device out of the vbp diode stack in milan_bias.
The OTAs' vbp current sources are still stacks of four, so they carry about three quarters of
the intended current (Gm at code 7 and tt fell from 20.39 nS to 15.57 nS). The trim makes up the
loss at tt and ff, but at ss even code 15 leaves the edge below 40 Hz, and the row edge fails
there. The configuration's [[fault]] names spec:edge.

Model figures before and after, from `signoff sim signoff/milan.toml model --corner CORNER
--samples 0 -j 1` on the project and on a copy with the patch applied, 2026-12-24:

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| model trim code | 7 | 15 | 11 | 15 |
| model edge (Hz) | 44.77 | 44.18 | 44.27 | 37.91 |
| transistor edge (Hz) | 44.78 | 44.24 | 44.26 | 37.89 |
| model rejection at 60 Hz (dB) | 43.55 | 43.75 | 43.91 | 42.37 |
| model noise (uVrms) | 28.94 | 29.21 | 27.24 | 42.26 |
| transistor noise (uVrms) | 28.91 | 29.16 | 27.22 | 42.34 |
| rej60_err_db | 0.0010 | 0.027 | 0.0099 | 0.030 |

The ac bench on the patched copy (`signoff sim signoff/milan.toml ac --corner ss_1v08_0c
--samples 0 --at temp=27`) gave trim code 15 and an edge of 37.88 Hz, and printed the row edge
as missed. signoff's own fault check (`signoff run signoff/milan.toml --only faults -j 2`, same
day) applied the patch to a copy and ran the row at every corner and temperature: 9 values from
37.88 to 44.96 Hz, 3 of them outside, all at ss. That check also reruns every row on a clean
copy on one core, which was stopped after 38 minutes, so the check itself ended in an error and
not a verdict. The same fault takes the noise at ss to 42.3 uVrms, above the row's 40 uVrms, so the
row noise would catch it too. There the edge at 37.9 Hz puts the steep top of the passband inside
the noise band, where ngspice's integration rule reads 14% above a power-law integral of the
input-referred spectrum itself (37.0 uVrms). The model read 35.8 uVrms until it followed that
rule (design failures, "Model noise 16% low under the vbp diode fault").

## Open

- The Gm spread of the mismatch record comes from the schematic cell, because ota_gm probes
  devices by their schematic names.
- ota_gm cut off the output branch of 4 of 30 mismatch samples at tt and 1 of 30 at ss (Gm
  mismatch above). Whether a cell with such an offset also misbehaves in the ladder has not been
  simulated.
