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

We drew the cell as one column of device groups, 108.1 um wide and 385.5 um tall (41,676 um2). From the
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

The four cap_cmim plates sit over the circuit in the order outp, outn, outn, outp from the
bottom, so that both outputs have the same centroid. Their bottom plates form one Metal5 sheet
on vss, which also shields the circuit. The top plates reach TopMetal1 rails above the channel,
outside the sheet, where the outp and outn trunks come up through via stacks.

Routing uses Metal1 to Metal3 under the plates. Metal4 appears only in via stacks.

## Matching

- Each doublet is two rows of five unit fingers of 8u/8u. The four-finger devices (xma1p and
  xma2n) are split into unit fingers and placed in common centroid about the middle column,
  which holds the two single fingers (xma1n and xma2p) one above the other. The sub-pair
  centroids therefore differ by one fifth of a row pitch in y and agree in x.
- Each divider array has its 11 diode fingers as rows, with the sink row in the middle
  (five fingers below, six above) and a dummy row at each end.
- The output sources sit at rows 2 and 6 of the seven rows of the cmfb diode array, so the
  diode's five fingers surround them symmetrically.
- The seven vbp stacks (four input tails, two CMFB tails and xmur) form one array.
- The subtraction branch stacks xmup, xmud and xmun in three blocks of one array.

Every array has a dummy row at each end, with gate, source and drain on its rail, which LVS
drops.

## Ties

Every array has a 1 um tie row at the top, at the bottom and between its blocks, joined to its
rail column. No N+ area lies more than 16 um from a substrate tie (LU.b). The doublets, the CMFB
pairs and the cascodes have an ntap under the spine, and the doublets and the CMFB pairs have
one more ntap row across their width (LU.a).

## Results

| Check | Result | Command |
|---|---|---|
| LVS | 128 devices and 10 ports match | `signoff run signoff/milan_ota.toml` |
| DRC | 4 violations of MIM.g, nothing else | same |
| Wiring capacitance | 2498 fF | same |
| Planted fault (doublet A's inputs swapped) | caught by LVS | same |

| Corner | pm_deg (least of n5 and n1 loads) | n5 | n1 |
|---|---|---|---|
| tt_1v20_27c | 89.16 | 89.16 | 90.01 |
| ss_1v08_0c | 89.17 | 89.17 | 89.92 |
| ff_1v32_70c | 89.96 | 89.96 | 90.66 |

The phase margins are those of the extracted cell, from
`signoff sim signoff/milan_ota.toml cmfb --corner NAME`, and agree with the sign-off run. On the
schematic the margin at tt is 89.27 deg, so the layout costs about 0.1 deg.

The cmfb bench (milan/cell.py) opens the loop at the cmfb net with `open_cmfb` of
milan/netlist.py, which moves the 16 gates of xmop and xmon in the extracted netlist. vbp comes
from an ideal 10 nA into a four-high stack of 2u/10u PMOS diodes. Each output is loaded once
with the n5 remainder and 2 pF, and once with the n1 remainder.

Most of the wiring capacitance is Metal1 over the gates of the diode stacks (vsub, mirp, mirn,
cmfb), which is in parallel with their own gate capacitance.

## Open item: MIM.g

The kit's DRC limits one MIM device to 5625 um2 (MIM.g), and the schematic's plates of
91.23 um square are 8323 um2 each. DRC therefore fails on all four plates as long as the
schematic keeps them. We cannot split a plate in the layout alone, because LVS merges
parallel capacitors by area and perimeter and smaller plates have more perimeter.

Three plates of 74.49 um square a side give the same area (16,646 um2 a side). We checked that with
`"plate": dict(side=74.49, count=3)` in SIZES the DRC run is clean. The cell then grows
to 458.9 um in height. The schematic must change to xcp1 to xcp3 and xcn1 to xcn3 of that size
before the layout can follow.
