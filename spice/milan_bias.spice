.subckt milan_bias vdd vss en_a trim0 trim1 trim2 trim3 vbp vbn

* ENABLE INVERTER
Xenp enb en_a vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xenn1 enb en_a enm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xenn2 enm en_a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* SWITCHED SUPPLY
* The core and the legs sit on vdds, which keeps the power-down current of 400 um of PMOS out of
* vdd. With the header off, vdds is clamped to vss, so the resistor string and every PMOS source
* on vdds are held at 0 V and only the header leaks.
Xhead vdds enb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xclsa vdds enb clsm vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclsb clsm enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u

* BETA MULTIPLIER CORE
* Both PMOS are drawn in 1 um fingers like the output legs, so the leg ratio holds across
* process and temperature in weak inversion. The K = 8 side sits in its own well tied to its source,
* so the resistor drop is n UT ln(8) and the core current tracks the gm of the OTA pairs.
Xp1 vpc vpc vdds vdds sg13_lv_pmos w=50u l=10u ng=50 as=17p ad=17p ps=101u pd=101u
Xp2a p2d vpc rs rs sg13_lv_pmos w=50u l=10u ng=50 as=17p ad=17p ps=101u pd=101u
Xp2b p2d vpc rs rs sg13_lv_pmos w=50u l=10u ng=50 as=17p ad=17p ps=101u pd=101u
Xp2c p2d vpc rs rs sg13_lv_pmos w=50u l=10u ng=50 as=17p ad=17p ps=101u pd=101u
Xp2d p2d vpc rs rs sg13_lv_pmos w=50u l=10u ng=50 as=17p ad=17p ps=101u pd=101u
Xp2e p2d vpc rs rs sg13_lv_pmos w=50u l=10u ng=50 as=17p ad=17p ps=101u pd=101u
Xp2f p2d vpc rs rs sg13_lv_pmos w=50u l=10u ng=50 as=17p ad=17p ps=101u pd=101u
Xp2g p2d vpc rs rs sg13_lv_pmos w=50u l=10u ng=50 as=17p ad=17p ps=101u pd=101u
Xp2h p2d vpc rs rs sg13_lv_pmos w=50u l=10u ng=50 as=17p ad=17p ps=101u pd=101u
* The K = 8 side drains into p2d, held near 0.45 V by a cascode gated at vss. With its drains at
* vnc (0.1 V) the 400 um of drain edge leaked 2 nA of gate and junction current into vnc at ff,
* 70 C, and the core current rose 6% faster with temperature than at tt.
Xp2cas vnc vss p2d vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; one finger, its own edge leaks little
Xn1 n1c vnc vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xn1cas vpc vcas n1c vss sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.7u pd=5.7u
Xn2 vnc vnc vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* CORE RESISTOR
* rppd for its +170 ppm/K. Sixteen segments of 834 squares, 3.47 Mohm in all.
Xr01 vdds r01 vss rppd w=0.5u l=417u
Xr02 r01 r02 vss rppd w=0.5u l=417u
Xr03 r02 r03 vss rppd w=0.5u l=417u
Xr04 r03 r04 vss rppd w=0.5u l=417u
Xr05 r04 r05 vss rppd w=0.5u l=417u
Xr06 r05 r06 vss rppd w=0.5u l=417u
Xr07 r06 r07 vss rppd w=0.5u l=417u
Xr08 r07 r08 vss rppd w=0.5u l=417u
Xr09 r08 r09 vss rppd w=0.5u l=417u
Xr10 r09 r10 vss rppd w=0.5u l=417u
Xr11 r10 r11 vss rppd w=0.5u l=417u
Xr12 r11 r12 vss rppd w=0.5u l=417u
Xr13 r12 r13 vss rppd w=0.5u l=417u
Xr14 r13 r14 vss rppd w=0.5u l=417u
Xr15 r14 r15 vss rppd w=0.5u l=417u
Xr16 r15 rs vss rppd w=0.5u l=417u

* CASCODE BIAS
* Ten legs (4 nA) through a bottom diode at the current density of the vbn diode and a top diode
* at the density of the cascodes, so every mirror drain sits at vbn. Long NMOS here lose about
* 20% of their current over a 0.5 V drain swing.
Xcbl01 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbl02 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbl03 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbl04 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbl05 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbl06 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbl07 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbl08 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbl09 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbl10 vcas vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcbt vcas vcas cbm vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xcbb cbm cbm vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* START-UP
* stb is held low in power-down, so the kick device feeds vnc as soon as vdds comes up. Two legs
* then charge Cst and end the kick some 50 us after the core runs, which lets the 35 pF on vpc
* settle from above. Off-state NMOS are stacked minimum-length devices, because long NMOS in this
* kit have the lowest threshold and leak about 1 nA each at ff, 70 C.
Xstkick vnc stb vdds vdds sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=1u pd=1u
Xstpu1 stb vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xstpu2 stb vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcst stb vss cap_cmim w=10u l=10u
Xstcl1 stb enb stm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xstcl2 stm enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* TRIM LEGS
* Each leg is 1/50 of the core diode (0.4 nA). 19 fixed legs plus 1, 2, 4 and 8 switched legs
* into the vbn diode give 0.76 + 0.04 x code times 10 nA.
Xfix01 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix02 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix03 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix04 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix05 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix06 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix07 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix08 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix09 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix10 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix11 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix12 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix13 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix14 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix15 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix16 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix17 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix18 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xfix19 vbn vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u

Xb0a t0 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u

Xb1a t1 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb1b t1 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u

Xb2a t2 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb2b t2 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb2c t2 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb2d t2 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u

Xb3a t3 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb3b t3 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb3c t3 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb3d t3 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb3e t3 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb3f t3 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb3g t3 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xb3h t3 vpc vdds vdds sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* TRIM SWITCHES
* Placed at the leg drains, where the gate overdrive is vdd minus vbn. A leg that is switched off
* rises to vdds and carries no current.
Xsw0 t0 trim0 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xsw1 t1 trim1 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xsw2 t2 trim2 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xsw3 t3 trim3 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* REFERENCE DIODES
* Xcopyen opens the vbp leg in power-down, because long NMOS leak about 1 nA each at ff, 70 C.
Xdn vbn vbn vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcopy cpc vbn vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xcopycas cpd vcas cpc vss sg13_lv_nmos w=1.25u l=1u as=0.43p ad=0.43p ps=3.2u pd=3.2u
Xcopyen vbp en_a cpd vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
* The vbp diode is a stack of four 4u by 10u devices, the unit of every vbp current source in
* milan_ota.
Xdp1 vbp vbp dp_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.7u pd=8.7u
Xdp2 dp_1 vbp dp_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.7u pd=8.7u
Xdp3 dp_2 vbp dp_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.7u pd=8.7u
Xdp4 dp_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* POWER-DOWN CLAMPS
* With vdds clamped, a node between two devices that are off in power-down would float, so each
* gets a clamp. Those to vss are stacks of two, apart from vnc and vcas, to keep their leakage
* out of the mirrors when enabled.
Xclnc vnc enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclp2a p2d enb p2m vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclp2b p2m enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclcas vcas enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclcbma cbm enb cbmm vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclcbmb cbmm enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclbn1 vbn enb cln vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclbn2 cln enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclt0a t0 enb clt0m vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclt0b clt0m enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclt1a t1 enb clt1m vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclt1b clt1m enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclt2a t2 enb clt2m vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclt2b clt2m enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclt3a t3 enb clt3m vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclt3b clt3m enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
* vpc, n1c and the vbp copy leg (cpc, cpd) go to vdds, which is at vss in power-down. When
* enabled the gate then sits below both ends and the clamp leaks nothing into the mirrors; clamps
* to vss raised the core current 0.4% and the vbp branch 1% at ff, 70 C.
Xclpc vpc enb vdds vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xcln1c n1c enb vdds vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclcpc cpc enb vdds vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclcpd cpd enb vdds vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
Xclbp vbp en_a vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.7u pd=1.7u

.ends milan_bias
