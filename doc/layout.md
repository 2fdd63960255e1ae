# OTA cell layout

milan_ota is drawn by layout/milan_ota.py, a klayout.db script that places the kit's PCells
(SG13_dev: nmos, pmos, cmim, ptap1, ntap1, via_stack) one at a time and draws every wire by
coordinates. `make gds` runs it and writes build/gds/milan_ota.gds. Every finger size, finger
count and the capacitor plate size sit in the SIZES table at the top of the script, so a
change of the subtraction branch or of a width is one edit.

![milan_ota layout](milan_ota_layout.png)

The picture was made with `$PYTHON_EXE layout/snapshot.py` after `make gds`. It hides the
capacitor plates, which cover the whole cell.

## Floorplan

We drew the cell as one column of device groups, 108.1 um wide and 521.3 um tall (56,351 um2).
From the bottom:

- NMOS: both dividers with their sinks in one array, the subtraction branch, the CMFB sense
  mirror, the power-down clamps
- PMOS, in one well: the cascodes, the output sources with the cmfb diode, the CMFB pairs, the
  seven tail stacks, doublet B and doublet A

Every stack of series devices is one PCell with shared diffusion (a 4-stack or 8-stack), and the
parallel fingers of a stack are rows. Where the rows of several devices interleave in one array,
each device has its own Metal2 columns joining the inner nodes of its rows. The first device's
columns lie on the strips, and each further device's columns lie 1 um further right, reached
from every strip by a Metal1 stub over the next gate. A diode's drain is joined to its gate line
in every row. The divider array has two gate lines, mirp and mirn, 4 um apart over the first
gate, which leave at opposite ends of the array so that neither crosses the other.

The arrays are mirrored so that all drains face a channel of Metal3 trunks on the right, one
trunk per net. Each group reaches its trunks with horizontal Metal1 or Metal2 wires at its own
heights. The rail strips of every array lie on one Metal2 spine at the left edge (vdd over the
PMOS part, vss over the NMOS part).

A single-finger device cannot share a centroid with its partner in a column of rows, so it is
drawn as two fingers of half its width. Every device matched to it is split alike, so that the
finger widths, and with them the mirror ratios, stay equal:

| Devices | Drawn finger | Schematic finger |
|---|---|---|
| Doublet devices xma1p, xma1n, xma2p, xma2n, xmb1p, xmb1n, xmb2p, xmb2n | 5u/10u | 10u/10u |
| Dividers and sinks xmd*, xms* | 1u/10u, 8 in series | 2u/10u |
| Output sources xmop, xmon and cmfb diode xmcp | 4u/10u, 8 in series | 8u/10u |
| CMFB pairs xmc1 to xmc4 | 4u/8u | 8u/8u |

LVS merges the parallel halves. The merged extracted netlist keeps each device's total width
and counts the halves in ng, so it simulates the narrower fingers.

The four-finger devices of the doublets are split too, although they could share a centroid
with 10u fingers. In weak inversion a 5u finger carries about 3.5% more current per um of width
than a 10u finger (narrow-width effect), so with mixed fingers each sub-pair's 4:1 ratio was
off and the edge at a fixed trim code rose by about 2.8%.

One group keeps wider fingers. The vbp stacks keep the 4u fingers of the vbp diode in the
bias, because with 2u halves every vbp current fell by about 9%, and the edge's trim range at
tt moved from 44.8 to 51.4 Hz down to 40.6 to 47.7 Hz.

The eight cap_cmim plates (68.34 um by 60.9 um, four a side, each under the kit's largest MIM
device of 5625 um2, MIM.g) sit over the circuit in the order outp, outn, outn, outp, outn, outp,
outp, outn from the bottom. The four plates of a side hold the area of the schematic's three
plates of 74.49 um square within 0.01%, which LVS accepts because it compares the summed area of
parallel capacitors. Their bottom plates form one Metal5 sheet on vss, which also shields the
circuit. The top plates reach TopMetal1 rails above the channel, outside the sheet, where the
outp and outn trunks come up through via stacks.

Routing uses Metal1 to Metal3 under the plates. Metal4 appears only in via stacks.

## Matching

Every matched group is placed about a common centroid. The layout script prints the offset
between the centroids of each group's members, taken from the gate areas (GatPoly over Activ)
of the placed fingers and from the MIM areas of the plates. Our target is 0.5 um at most.

- Each doublet is four rows of five 5u fingers. The four-finger devices alternate in the outer
  four columns like a checkerboard, and the middle column holds the single-finger devices, the
  first sub-pair's in the outer rows and the second's in the inner rows. Doublet A is drawn as
  below, with the spine on the left:

  | Row | Fingers |
  |---|---|
  | 4 | xma2n, xma1p, xma1n, xma1p, xma2n |
  | 3 | xma1p, xma2n, xma2p, xma2n, xma1p |
  | 2 | xma2n, xma1p, xma2p, xma1p, xma2n |
  | 1 | xma1p, xma2n, xma1n, xma2n, xma1p |

  The rows are placed symmetrically about the middle of the doublet, so every sub-pair and all
  four devices share one centroid. Rows 1 and 3 have their gate tracks below, rows 2 and 4
  above, so the gap between rows 2 and 3 holds both sets of tracks.
- The divider array has 44 rows, mirrored about a centre tie. Below the centre, xmdp and xmdn
  alternate for twenty rows, then come xmsp and xmsn, so the sinks lie next to the centre.
- The subtraction array alternates xmup and xmun about the centre tie, where vsub leaves, with
  the four xmud rows spread symmetrically among them (bottom to top: d n u d u n u, centre,
  n n u d n u d). With five rows each, xmup and xmun cannot both be symmetric. Their rows are
  placed so that the row index sums cancel, and only the shorter centre slot leaves 0.12 um.
  xmup's drain column leaves at the bottom and xmun's at the top.
- The source array holds the cmfb diode in its outer rows and xmop and xmon crossed next to the
  centre (p n, centre, n p).
- Each vbp stack (taila1, taila2, tailb1, tailb2, ct1, ct2 and xmur) is cut into its drain half
  and its source half, two 4u/10u devices each. The drain halves form the column next to the
  channel (bottom to top: ct1, taila1, tailb1, xmur, taila2, tailb2, ct2) and the source halves
  the column next to the spine in the reverse order, so that every stack is centred on the
  array.
  The middle node of each stack crosses the gap between the columns on its own Metal2 column.
- The CMFB pairs are two rows of one four-gate PCell, xmc1, xmc2, xmc4, xmc3 below and the mirror
  order above, so that each device and each half (xmc1 with xmc2 on ct1, xmc3 with xmc4 on ct2)
  is centred on the group.

Centroid offsets from `make gds` of 2026-12-25, drawn shapes:

| Group | dx (um) | dy (um) |
|---|---|---|
| Doublet A, xma1p and xma1n | 0.000 | 0.000 |
| Doublet A, xma2p and xma2n | 0.000 | 0.000 |
| Doublet B, xmb1p and xmb1n | 0.000 | 0.000 |
| Doublet B, xmb2p and xmb2n | 0.000 | 0.000 |
| Doublet A, all four devices | 0.000 | 0.000 |
| Doublet B, all four devices | 0.000 | 0.000 |
| Doublet tails xmta1, xmta2, xmtb1, xmtb2 | 0.000 | 0.000 |
| Subtraction xmup and xmun | 0.000 | 0.120 |
| Dividers xmdp and xmdn | 0.000 | 0.000 |
| Sinks xmsp and xmsn | 0.000 | 0.000 |
| Sources xmop and xmon | 0.000 | 0.000 |
| CMFB tails xmct1 and xmct2 | 0.000 | 0.000 |
| CMFB pairs, xmc1 with xmc2 against xmc3 with xmc4 | 0.000 | 0.000 |
| CMFB inputs xmc1 and xmc3 | 0.000 | 0.000 |
| Plates outp and outn | 0.000 | 0.000 |

For a group of more than two members the offset is the widest gap between any two members'
centroids. The same run drew 740 MOS fingers and 11 ports.

Every array has a dummy row at each end, with gate, source and drain on its rail, which LVS
drops.

## Ties

Every array has a 1 um tie row at the top, at the bottom and between its blocks, joined to its
rail column, and no part of any N+ area lies beyond 20 um of a substrate tie (LU.b, measured by
layout/rules.py below). The doublets, the CMFB
pairs and the cascodes have an ntap under the spine. Each doublet also has an ntap row across
its width between the two rows of each pair, and the CMFB pairs have one between their two rows
(LU.a).

## Own rule measurements

The kit's KLayout deck, which signoff's drc runs, checks LU.a and LU.b in its front end and the
wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR in its back end. Its LU.b passes an
N+ shape as soon as any part of it lies within 20 um of a tie, so layout/rules.py measures every
part. It derives pwell, N+ and the substrate ties as the kit's deck does, grows the ties by a
20 um circle and reports the N+ area left outside (lub_nplus_out_um2). It also counts the
wide-metal spacing violations of Metal1 to Metal5 and TopMetal2 as the specification gives them,
each place one merged marker, and prints where each lies on stderr.

The spacing check runs without shielding. With shielding, as in the kit's Mn.e, two wide Metal3
lines 0.22 um apart passed the kit's deck in a two-line test GDS (KLayout in batch, back end),
while our check flags them.

The bench `rules` in signoff/milan_ota.toml runs the script on build/gds/milan_ota.gds and
holds each of its five figures to 0. On the present cell all five are 0, in 0.3 s. The planted
fault tests/faults/tie_rows_short.patch cuts every NMOS tie row to its last 11 um. Under it the
kit's DRC still passes, and lub_nplus_out_um2 reads 4231 um2, which fails the row.

## Results

Figures of the extracted cell, from `make extracted` and `signoff run signoff/milan_ota.toml`
of 2026-12-25 (SIGNOFF PASS).

| Check | Result |
|---|---|
| DRC (front end with LU.a and LU.b, back end with M1.e, M1.f, Mn.e, Mn.f and TM2.bR) | no violation |
| LVS | 148 MOS, 6 capacitors and 11 ports match |
| Wiring capacitance | 4055 fF |
| Area | 56,351 um2 |
| Planted fault (doublet A's inputs swapped) | caught by LVS |
| Planted fault (tie rows cut to 11 um) | caught by lub_tie_reach, 4231 um2 |

The common-mode loop margins below come from `signoff sim signoff/milan_ota.toml cmfb` at each
corner on commit 3ac129a. The reference current is the one in the vbp diode of milan_bias at the
operating point, at the corner's temperature.

| Corner | Trim code | Reference current (nA) | pm_deg, least | n5 remainder and 2 pF | n1 remainder |
|---|---|---|---|---|---|
| tt_1v20_27c | 7 | 9.97 | 88.35 | 88.35 | 89.75 |
| ss_1v08_0c | 12 | 9.96 | 88.49 | 88.49 | 89.70 |
| ff_1v32_70c | 3 | 11.43 | 89.09 | 89.09 | 90.40 |

The cmfb bench (milan/cell.py) opens the loop at the cmfb net with `open_cmfb` of
milan/netlist.py, which moves the 16 gates of xmop and xmon in the extracted netlist. vbp comes
from the schematic of milan_bias with its level shifters, at the code that the core's trim
search picks at 27 C with five extracted cells. Each output is loaded once with the n5
remainder and 2 pF, and once with the n1 remainder. The injection sits at the amplifier's
output, so the moved gates' capacitance is left off that node, which flatters the margin
slightly. The run fails if its operating point comes from the transient fallback or if either
output common mode lies more than 50 mV from vcm (8.9 mV at ss, 12.6 mV at tt and 22.2 mV at ff
in these runs).

The earlier bench fed vbp from an ideal 10 nA into a four-high stack of 4u/10u PMOS diodes. It
gave least margins of 88.36, 88.49 and 89.33 degrees at tt, ss and ff
(clean-clone sign-off of commit 9fc75e0).

The bench solves its operating point with a current tolerance (abstol) of 1 pA, where the other
benches use 0.1 pA. With 0.1 pA and every doublet finger at 5u, Newton stalled from the bench's
nodesets at ss_1v08_0c and ff_1v32_70c, and ngspice fell back to a transient operating point.
At ss that left both outputs near 2 mV and vbp 0.19 V below vdd, far from the equilibrium. With
1 pA it converges at all three corners. On the previous cell it gave the margins of the 0.1 pA
run within 0.03 degrees at ss_1v08_0c and ff_1v32_70c.

The edge of the whole filter with five extracted cells, from `signoff sim signoff/milan.toml ac`
at each corner on the same cell (trim at 27 C, edges at 0, 27 and 70 C):

| Corner | trim_code | Trim range (Hz) | f3db_hz at 0 C | at 27 C | at 70 C | rej60_db, least |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 7 | 44.80 to 51.32 | 44.74 | 44.81 | 45.31 | 43.62 |
| ss_1v08_0c | 12 | 38.60 to 47.08 | 45.68 | 45.70 | 46.10 | 43.82 |
| ff_1v32_70c | 3 | 44.26 to 52.29 | 44.39 | 44.26 | 44.66 | 43.59 |

At tt the cell with 10u fingers in the four-finger devices needed code 6 (44.32 Hz at 27 C) and
gave 46.05 Hz at code 7. The all-5u doublets bring code 7 back to 44.80 Hz, against 44.78 Hz
for the cell drawn before the doublets were split. The mixed-finger cell chose code 11 (45.27 Hz)
at ss_1v08_0c and code 3 (45.99 Hz, rej60_db 47.75) at ff_1v32_70c.

Most of the wiring capacitance is Metal1 over the gates of the diode stacks (vsub, mirp, mirn,
cmfb), which is in parallel with their own gate capacitance.

## Against the previous cell

The whole filter with five of these cells, from the clean-clone CI run of commit bf78e92
(2026-12-25, SIGNOFF PASS for both configurations), against the clean-clone CI run of a501744
(2026-12-24), whose cell had the doublets' single fingers one above the other and the p and n
branches mirrored. Both runs simulate the merged extracted cell, and edge and rejection span 0,
27 and 70 C.

| Figure | Corner | a501744 | bf78e92 |
|---|---|---|---|
| edge (Hz) | tt | 44.75 to 45.28 | 44.74 to 45.31 |
| | ss | 45.70 to 46.11 | 45.68 to 46.10 |
| | ff | 44.23 to 44.67 | 44.26 to 44.66 |
| rejection at 60 Hz, least (dB) | tt | 43.55 | 43.62 |
| | ss | 43.84 | 43.82 |
| | ff | 43.51 | 43.59 |
| rejection, least of 30 mismatch samples (dB) | tt | 42.44 | 42.12 |
| | ss | 42.31 | 42.06 |
| | ff | 42.11 | 42.02 |
| noise 0.5 to 40 Hz (uVrms) | tt | 28.91 | 28.88 |
| | ss | 26.61 | 26.62 |
| | ff | 33.76 | 33.84 |
| HD3 at 20 mVpp (dBc) | tt | -76.18 | -71.85 |
| | ss | -71.71 | -68.91 |
| | ff | -74.67 | -68.94 |
| CMFB phase margin in the ladder (deg) | tt | 88.38 | 88.36 |
| | ss | 88.50 | 88.49 |
| | ff | 89.22 | 89.19 |

- Edge, rejection and noise hold within 0.1 Hz, 0.1 dB and 0.3%. The trim codes are the same
  (7, 12 and 3), because every doublet finger is 5u and so the 4:1 ratios are exact.
- The least mismatch rejection fell by 0.1 to 0.3 dB. The merged netlist holds the same
  devices, but the fixed-seed draws fall on other finger counts, so each sample differs. The
  common centroid cancels gradients, which the kit's mismatch models do not draw, so its gain
  cannot show here.
- HD3 rose by 3 to 6 dB and stays 18 dB or more under the limit. Across the corners of both
  runs the HD3 at 30 mVpp lies between 0.9 dB below and 9.4 dB above the 20 mVpp figure, where
  a cubic term alone gives 7 dB. The cell drawn in between, with 10u fingers in the four-finger
  devices, read -81.7, -72.4 and -66.7 dBc in a sign-off in the working tree, and the same cell
  as bf78e92 read -71.45, -68.36 and -69.17 dBc there with 50 fF instead of 100 fF on the
  enable line, a DC node in the HD3 bench. We read these figures as near the bench's own floor
  rather than as a change of the doublet, which these runs do not separate.
- The phase margins moved by 0.03 degrees at most.

## Extracted netlist

Magic writes every finger and every finger row of a stack as a device of its own, 740 MOS in
all, of which 58 are dummies. Five such cells made the ladder five times slower to simulate.
`make extracted` runs `signoff extract layout/magic.toml milan_ota` and merges the parallel
fingers of that netlist into 148 devices, as many as the schematic holds, with `python3 -m
milan.netlist merge`. Widths are summed and ng is the finger count, dummies are dropped and
every wiring capacitor is kept. Each finger's junction areas and perimeters go to the merged
device's terminal on the same net, so a finger drawn the other way round keeps its drain and
source junctions on their own nets. In the present cell every finger of a device is drawn the
same way round. Both sign-off configurations simulate the merged netlist (`extracted` in
signoff/milan_ota.toml and signoff/milan.toml).

## Chip-level MIM area

The ladder's own capacitors are not drawn yet. Its grounded remainders (143 to 199 um square)
and floating halves (117 and 124 um square) each exceed MIM.g and must be split into plates of
at most 75 um square when they are drawn. The MILAN datasheet, "Physical", gives the floorplan
estimate of the macro and its MIM total against the kit's recommendation (MIM.gR).
