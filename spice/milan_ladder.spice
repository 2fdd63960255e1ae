* MILAN ladder: five DDA OTAs on an elliptic LC ladder prototype, gyrator inductors
.subckt milan_ladder vdd vss vcm inp inn outp outn vbp hold_cm hold_dm pd

* STATE NODES
* Each node takes pair A and pair B (crossed) of its own OTA.
* Every milan_ota already holds 25 pF of cap_cmim a side; the ladder adds the rest.
xota1 vdd vss inp inn l2n l2p n1p n1n vcm vbp pd milan_ota
xota2 vdd vss n1p n1n n3n n3p l2p l2n vcm vbp pd milan_ota
xota3 vdd vss l2p l2n l4n l4p n3p n3n vcm vbp pd milan_ota
xota4 vdd vss n3p n3n outn outp l4p l4n vcm vbp pd milan_ota
xota5 vdd vss l4p l4n outn outp outp outn vcm vbp pd milan_ota

* GROUNDED REMAINDERS
* C1 84.2 pF, CL2 68.6 pF, C3 82.0 pF, CL4 55.8 pF, C5 25.6 pF a side, less 25 pF in each OTA
xc1p n1p vss cap_cmim w=198.61u l=198.61u
xc1n n1n vss cap_cmim w=198.61u l=198.61u
xcl2p l2p vss cap_cmim w=170.44u l=170.44u
xcl2n l2n vss cap_cmim w=170.44u l=170.44u
xc3p n3p vss cap_cmim w=194.88u l=194.88u
xc3n n3n vss cap_cmim w=194.88u l=194.88u
xcl4p l4p vss cap_cmim w=143.24u l=143.24u
xcl4n l4n vss cap_cmim w=143.24u l=143.24u
xc5p outp vss cap_cmim w=19.95u l=19.95u
xc5n outn vss cap_cmim w=19.95u l=19.95u

* FLOATING CAPACITORS
* C2 46.5 pF (n1 to n3) and C4 41.1 pF (n3 to n5) a side, each split in two antiparallel
* halves so that the bottom-plate parasitic loads both nodes alike.
xc2pa n1p n3p cap_cmim w=124.45u l=124.45u
xc2pb n3p n1p cap_cmim w=124.45u l=124.45u
xc2na n1n n3n cap_cmim w=124.45u l=124.45u
xc2nb n3n n1n cap_cmim w=124.45u l=124.45u
xc4pa n3p outp cap_cmim w=116.99u l=116.99u
xc4pb outp n3p cap_cmim w=116.99u l=116.99u
xc4na n3n outn cap_cmim w=116.99u l=116.99u
xc4nb outn n3n cap_cmim w=116.99u l=116.99u

* RESET SWITCHES
xrst1 n1p n1n vcm hold_cm hold_dm pd vss milan_reset
xrst2 l2p l2n vcm hold_cm hold_dm pd vss milan_reset
xrst3 n3p n3n vcm hold_cm hold_dm pd vss milan_reset
xrst4 l4p l4n vcm hold_cm hold_dm pd vss milan_reset
xrst5 outp outn vcm hold_cm hold_dm pd vss milan_reset

* ESTIMATED WIRE LOADS
* 60 fF a node side for routing to two OTA inputs and a switch; the floating capacitors'
* bottom plates add about 0.1 pF a half, taken half on each node they join.
xw1p n1p vss cparasitic c=160f
xw1n n1n vss cparasitic c=160f
xw2p l2p vss cparasitic c=60f
xw2n l2n vss cparasitic c=60f
xw3p n3p vss cparasitic c=260f
xw3n n3n vss cparasitic c=260f
xw4p l4p vss cparasitic c=60f
xw4n l4n vss cparasitic c=60f
xw5p outp vss cparasitic c=160f
xw5n outn vss cparasitic c=160f
xwip inp vss cparasitic c=40f
xwin inn vss cparasitic c=40f
.ends milan_ladder
