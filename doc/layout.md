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

We drew the cell as one column of device groups, 108.1 um wide and 458.9 um tall (49,611 um2). From the
bottom:

- NMOS: divider and sink of the n side, the subtraction branch, divider and sink of the p side,
  the CMFB sense mirror
- PMOS, in one well: the cascodes, the output sources with the cmfb diode, the CMFB pairs, the
  seven tail stacks, doublet B and doublet A

Every stack of series devices is one PCell with shared diffusion (a 4-stack or 8-stack), and the
parallel fingers of a stack are rows joined by Metal2 columns over their strips. The arrays are
mirrored so that all drains face a channel of Metal3 trunks on the right, one trunk per net.
Each group reaches its trunks with horizontal Metal1 or Metal2 wires at its own heights. The
rail strips of every array lie on one Metal2 spine at the left edge (vdd over the PMOS part,
vss over the NMOS part).

The six cap_cmim plates (74.49 um square, three a side, each under the kit's largest MIM device
of 5625 um2, MIM.g) sit over the circuit in the order outp, outn, outn, outp, outp, outn from the
bottom. Their bottom plates form one Metal5 sheet
on vss, which also shields the circuit. The top plates reach TopMetal1 rails above the channel,
outside the sheet, where the outp and outn trunks come up through via stacks.

Routing uses Metal1 to Metal3 under the plates. Metal4 appears only in via stacks.

## Matching

- Each doublet is two rows of five unit fingers of 10u/10u. The four-finger devices (xma1p and
  xma2n) are split into unit fingers and placed in common centroid about the middle column,
  which holds the two single fingers (xma1n and xma2p) one above the other. The sub-pair
  centroids therefore differ by one fifth of a row pitch in y and agree in x.
- Each divider array has its ten diode fingers as rows, with the sink row in the middle
  (five fingers below, five above) and a dummy row at each end.
- The output sources sit among the five fingers of the cmfb diode in one array, which has a
  well tie every three rows because its 8 um rows put the middle ones over 20 um from the
  array's edges (LU.a).
- The seven vbp stacks (four input tails, two CMFB tails and xmur) form one array.
- The subtraction branch stacks xmup, xmud and xmun in three blocks of one array.

Every array has a dummy row at each end, with gate, source and drain on its rail, which LVS
drops.

## Ties

Every array has a 1 um tie row at the top, at the bottom and between its blocks, joined to its
rail column. No N+ area lies more than 16 um from a substrate tie (LU.b). The doublets, the CMFB
pairs and the cascodes have an ntap under the spine, and the doublets and the CMFB pairs have
one more ntap row across their width (LU.a).

## Own rule measurements

The kit's LU.b passes an N+ shape as soon as any part of it lies within 20 um of a tie, so
layout/rules.py measures every part. It derives pwell, N+ and the substrate ties as the kit's
deck does, grows the ties by a 20 um circle and reports the N+ area left outside
(lub_nplus_out_um2). It also counts the wide-metal spacing violations of Metal1 to Metal5 and
TopMetal2, each place one merged marker, and prints where each lies on stderr.

The spacing check runs without shielding. With shielding, as in the kit's Mn.e, two wide Metal3
lines 0.22 um apart passed the kit's deck in a two-line test GDS (KLayout in batch, back end),
while our check flags them.

The bench `rules` in signoff/milan_ota.toml runs the script on build/gds/milan_ota.gds and
holds each of its five figures to 0. On the present cell all five are 0, in 0.3 s. The planted
fault tests/faults/tie_rows_short.patch cuts every NMOS tie row to its last 11 um. Under it the
kit's DRC still passes, and lub_nplus_out_um2 reads 4540 um2, which fails the row.

## Results

Figures of the extracted cell, from `make extracted` and `signoff run signoff/milan_ota.toml`
of 2026-12-24 (SIGNOFF PASS).

| Check | Result |
|---|---|
| DRC (front end with LU.a and LU.b, back end with M1.e, M1.f, Mn.e, Mn.f and TM2.bR) | no violation |
| LVS | 124 MOS, 6 capacitors and 10 ports match |
| Wiring capacitance | 2940 fF |
| Planted fault (doublet A's inputs swapped) | caught by LVS |

| Corner | pm_deg, least | n5 remainder and 2 pF | n1 remainder |
|---|---|---|---|
| tt_1v20_27c | 88.38 | 88.38 | 89.77 |
| ss_1v08_0c | 88.50 | 88.50 | 89.71 |
| ff_1v32_70c | 89.36 | 89.36 | 90.57 |

The cmfb bench (milan/cell.py) opens the loop at the cmfb net with `open_cmfb` of
milan/netlist.py, which moves the 16 gates of xmop and xmon in the extracted netlist. vbp comes
from an ideal 10 nA into a four-high stack of 4u/10u PMOS diodes. Each output is loaded once
with the n5 remainder and 2 pF, and once with the n1 remainder. The injection sits at the
amplifier's output, so the moved gates' capacitance is left off that node, which flatters the
margin slightly.

Most of the wiring capacitance is Metal1 over the gates of the diode stacks (vsub, mirp, mirn,
cmfb), which is in parallel with their own gate capacitance.

## Extracted netlist

Magic writes every finger and every finger row of a stack as a device of its own, 500 MOS in
all, of which 74 are dummies. Five such cells made the ladder five times slower to simulate.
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
at most 75 um square when they are drawn. The whole filter holds about 538,000 um2 of MIM, three
times the kit's recommended chip total of 174,800 um2 (MIM.gR, a recommendation).
