.subckt milan_ota vdd vss inap inan inbp inbn outp outn vcm vbp pd

* INPUT PAIRS
* Each input pair is a multi-tanh doublet: two sub-pairs with a 4:1 width ratio in opposite
* senses, each on its own tail. The offset cancels the cubic term, which a plain weak-inversion
* pair leaves too large for the HD3 row. Every vbp current source is a stack of four 4u by 10u
* devices, like the vbp diode in milan_bias, so that tails carry less flicker noise than the inputs.
xmta11 taila1 vbp mta1_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 10 nA, 160 um2 against flicker noise
xmta12 mta1_1 vbp mta1_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta13 mta1_2 vbp mta1_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta14 mta1_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma1p pdp inap taila1 vdd sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u   ; 10u/10u fingers, weak inversion
xma1n pdn inan taila1 vdd sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmta21 taila2 vbp mta2_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta22 mta2_1 vbp mta2_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta23 mta2_2 vbp mta2_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmta24 mta2_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma2p pdp inap taila2 vdd sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xma2n pdn inan taila2 vdd sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u
xmtb11 tailb1 vbp mtb1_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb12 mtb1_1 vbp mtb1_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb13 mtb1_2 vbp mtb1_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb14 mtb1_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb1p pdp inbp tailb1 vdd sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u
xmb1n pdn inbn tailb1 vdd sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmtb21 tailb2 vbp mtb2_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb22 mtb2_1 vbp mtb2_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb23 mtb2_2 vbp mtb2_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb24 mtb2_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2p pdp inbp tailb2 vdd sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmb2n pdn inbn tailb2 vdd sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u

* CURRENT SUBTRACTION
* 12.5 nA of the 20 nA that the pairs deliver a side is drawn off at pdp and pdn before the
* dividing diodes, so the output branches carry 0.75 nA instead of 2 nA for the same Gm and
* their shot and flicker noise fall with it. The subtracting current is one vbp unit mirrored
* 5:4, so it tracks the tails over process, trim and temperature.
xmur1 vsub vbp mur_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; one tail unit, 10 nA
xmur2 mur_1 vbp mur_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmur3 mur_2 vbp mur_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmur4 mur_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmud1 vsub vsub mud_1 vss sg13_lv_nmos w=8u l=10u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u   ; four fingers of 2u
xmud2 mud_1 vsub mud_2 vss sg13_lv_nmos w=8u l=10u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u
xmud3 mud_2 vsub mud_3 vss sg13_lv_nmos w=8u l=10u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u
xmud4 mud_3 vsub mud_4 vss sg13_lv_nmos w=8u l=10u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u
xmud5 mud_4 vsub mud_5 vss sg13_lv_nmos w=8u l=10u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u
xmud6 mud_5 vsub mud_6 vss sg13_lv_nmos w=8u l=10u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u
xmud7 mud_6 vsub mud_7 vss sg13_lv_nmos w=8u l=10u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u
xmud8 mud_7 vsub vss vss sg13_lv_nmos w=8u l=10u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u
xmup1 pdp vsub mup_1 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u   ; five fingers, 12.5 nA
xmup2 mup_1 vsub mup_2 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmup3 mup_2 vsub mup_3 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmup4 mup_3 vsub mup_4 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmup5 mup_4 vsub mup_5 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmup6 mup_5 vsub mup_6 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmup7 mup_6 vsub mup_7 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmup8 mup_7 vsub vss vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmun1 pdn vsub mun_1 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmun2 mun_1 vsub mun_2 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmun3 mun_2 vsub mun_3 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmun4 mun_3 vsub mun_4 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmun5 mun_4 vsub mun_5 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmun6 mun_5 vsub mun_6 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmun7 mun_6 vsub mun_7 vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xmun8 mun_7 vsub vss vss sg13_lv_nmos w=10u l=10u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u
* The cascodes hold pdp and pdn near 0.45 V, where the 80 um long subtracting stacks are
* saturated. The dividing diodes alone would leave them at 0.1 V.
xmkp mirp vss pdp vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; gate at vss
xmkn mirn vss pdn vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DIVIDING MIRRORS
* The remaining 7.5 nA a side is divided by ten into the sinks. The diode has ten fingers of the
* sink's own width, so the ratio holds whatever the narrow-width shift of this kit.
xmdp1 mirp mirp mdp_1 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u   ; ten fingers of 2u
xmdp2 mdp_1 mirp mdp_2 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdp3 mdp_2 mirp mdp_3 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdp4 mdp_3 mirp mdp_4 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdp5 mdp_4 mirp mdp_5 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdp6 mdp_5 mirp mdp_6 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdp7 mdp_6 mirp mdp_7 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdp8 mdp_7 mirp vss vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmsp1 outp mirp msp_1 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 0.75 nA
xmsp2 msp_1 mirp msp_2 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp3 msp_2 mirp msp_3 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp4 msp_3 mirp msp_4 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp5 msp_4 mirp msp_5 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp6 msp_5 mirp msp_6 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp7 msp_6 mirp msp_7 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp8 msp_7 mirp vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn1 mirn mirn mdn_1 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdn2 mdn_1 mirn mdn_2 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdn3 mdn_2 mirn mdn_3 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdn4 mdn_3 mirn mdn_4 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdn5 mdn_4 mirn mdn_5 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdn6 mdn_5 mirn mdn_6 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdn7 mdn_6 mirn mdn_7 vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmdn8 mdn_7 mirn vss vss sg13_lv_nmos w=20u l=10u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xmsn1 outn mirn msn_1 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn2 msn_1 mirn msn_2 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn3 msn_2 mirn msn_3 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn4 msn_3 mirn msn_4 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn5 msn_4 mirn msn_5 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn6 msn_5 mirn msn_6 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn7 msn_6 mirn msn_7 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn8 msn_7 mirn vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT SOURCES
xmop1 outp cmfb mop_1 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; 640 um2 against flicker noise
xmop2 mop_1 cmfb mop_2 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmop3 mop_2 cmfb mop_3 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmop4 mop_3 cmfb mop_4 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmop5 mop_4 cmfb mop_5 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmop6 mop_5 cmfb mop_6 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmop7 mop_6 cmfb mop_7 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmop8 mop_7 cmfb vdd vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmon1 outn cmfb mon_1 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmon2 mon_1 cmfb mon_2 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmon3 mon_2 cmfb mon_3 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmon4 mon_3 cmfb mon_4 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmon5 mon_4 cmfb mon_5 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmon6 mon_5 cmfb mon_6 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmon7 mon_6 cmfb mon_7 vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmon8 mon_7 cmfb vdd vdd sg13_lv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* CMFB AMPLIFIER
* Two PMOS pairs compare each output with vcm. The output-side drains feed a diode whose
* 3:1 mirror sets the current of the cmfb diode, so a rising common mode lowers the output sources.
xmct11 ct1 vbp mct1_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmct12 mct1_1 vbp mct1_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmct13 mct1_2 vbp mct1_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmct14 mct1_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmct21 ct2 vbp mct2_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmct22 mct2_1 vbp mct2_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmct23 mct2_2 vbp mct2_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmct24 mct2_3 vbp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc1 sense outp ct1 vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmc2 vss vcm ct1 vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmc3 sense outn ct2 vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmc4 vss vcm ct2 vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmcd sense sense vss vss sg13_lv_nmos w=3u l=10u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u
xmcm cmfb sense vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp1 cmfb cmfb mcp_1 vdd sg13_lv_pmos w=40u l=10u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u   ; five fingers of the output sources
xmcp2 mcp_1 cmfb mcp_2 vdd sg13_lv_pmos w=40u l=10u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u
xmcp3 mcp_2 cmfb mcp_3 vdd sg13_lv_pmos w=40u l=10u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u
xmcp4 mcp_3 cmfb mcp_4 vdd sg13_lv_pmos w=40u l=10u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u
xmcp5 mcp_4 cmfb mcp_5 vdd sg13_lv_pmos w=40u l=10u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u
xmcp6 mcp_5 cmfb mcp_6 vdd sg13_lv_pmos w=40u l=10u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u
xmcp7 mcp_6 cmfb mcp_7 vdd sg13_lv_pmos w=40u l=10u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u
xmcp8 mcp_7 cmfb vdd vdd sg13_lv_pmos w=40u l=10u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u

* POWER-DOWN CLAMPS
* pd is high while the bias is off. With vbp at vdd every branch of the cell is off, and the
* tails, the subtraction nodes and the diodes would sit on leakage alone, where the core's
* operating point failed at ss. Each is held at vss by two minimum-length NMOS in series, which
* leak 60 pA each into a running cell at ff, 70 C (1u/1u devices leaked 2 nA).
xmztaila11 taila1 pd zta1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u   ; 0.13 um: longer NMOS leak more in this kit
xmztaila12 zta1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmztaila21 taila2 pd zta2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmztaila22 zta2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmztailb11 tailb1 pd ztb1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmztailb12 ztb1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmztailb21 tailb2 pd ztb2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmztailb22 ztb2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzct11 ct1 pd zct1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzct12 zct1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzct21 ct2 pd zct2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzct22 zct2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzpdp1 pdp pd zpdp vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzpdp2 zpdp pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzpdn1 pdn pd zpdn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzpdn2 zpdn pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzmirp1 mirp pd zmirp vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzmirp2 zmirp pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzmirn1 mirn pd zmirn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzmirn2 zmirn pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzvsub1 vsub pd zsub vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzvsub2 zsub pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzsense1 sense pd zsense vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmzsense2 zsense pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* NODE CAPACITORS
* 25 pF a side of each ladder node is drawn with the cell, in three plates a side, each under the
* kit's largest MIM device (MIM.g, 5625 um2).
xcp1 outp vss cap_cmim w=74.49u l=74.49u
xcp2 outp vss cap_cmim w=74.49u l=74.49u
xcp3 outp vss cap_cmim w=74.49u l=74.49u
xcn1 outn vss cap_cmim w=74.49u l=74.49u
xcn2 outn vss cap_cmim w=74.49u l=74.49u
xcn3 outn vss cap_cmim w=74.49u l=74.49u

.ends milan_ota
