.subckt milan_ota vdd vss inap inan inbp inbn outp outn vcm vbp vbn

* INPUT PAIRS
* Each input pair is a multi-tanh doublet: two sub-pairs with a 4:1 width ratio in opposite
* senses, each on its own tail. The offset cancels the cubic term, which a plain weak-inversion
* pair leaves too large for the HD3 row.
xmta11 taila1 vbp vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; one unit copy of Iref, 10 nA
xma1p mirp inap taila1 vdd sg13_lv_pmos w=32u l=8u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u   ; 8u/8u fingers, weak inversion
xma1n mirn inan taila1 vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmta21 taila2 vbp vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma2p mirp inap taila2 vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xma2n mirn inan taila2 vdd sg13_lv_pmos w=32u l=8u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
xmtb11 tailb1 vbp vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1p mirp inbp tailb1 vdd sg13_lv_pmos w=32u l=8u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
xmb1n mirn inbn tailb1 vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtb21 tailb2 vbp vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2p mirp inbp tailb2 vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2n mirn inbn tailb2 vdd sg13_lv_pmos w=32u l=8u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u

* DIVIDING MIRRORS
* The two pairs' drain currents (20 nA a side) are summed and divided by eleven into the sinks.
* The diode has eleven fingers of the sink's width, so the ratio holds whatever the narrow-width
* shift of this kit. Stacks of eight give the sinks 160 um2 against flicker noise.
xmdp1 mirp mirp mdp_1 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u   ; 11 fingers of 2u, 20 nA
xmdp2 mdp_1 mirp mdp_2 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdp3 mdp_2 mirp mdp_3 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdp4 mdp_3 mirp mdp_4 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdp5 mdp_4 mirp mdp_5 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdp6 mdp_5 mirp mdp_6 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdp7 mdp_6 mirp mdp_7 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdp8 mdp_7 mirp vss vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmsp1 outp mirp msp_1 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.8 nA
xmsp2 msp_1 mirp msp_2 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp3 msp_2 mirp msp_3 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp4 msp_3 mirp msp_4 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp5 msp_4 mirp msp_5 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp6 msp_5 mirp msp_6 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp7 msp_6 mirp msp_7 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp8 msp_7 mirp vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn1 mirn mirn mdn_1 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdn2 mdn_1 mirn mdn_2 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdn3 mdn_2 mirn mdn_3 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdn4 mdn_3 mirn mdn_4 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdn5 mdn_4 mirn mdn_5 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdn6 mdn_5 mirn mdn_6 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdn7 mdn_6 mirn mdn_7 vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmdn8 mdn_7 mirn vss vss sg13_lv_nmos w=22u l=10u ng=11 as=7.48p ad=7.48p ps=51.48u pd=51.48u
xmsn1 outn mirn msn_1 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn2 msn_1 mirn msn_2 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn3 msn_2 mirn msn_3 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn4 msn_3 mirn msn_4 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn5 msn_4 mirn msn_5 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn6 msn_5 mirn msn_6 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn7 msn_6 mirn msn_7 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn8 msn_7 mirn vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT SOURCES
xmop1 outp cmfb mop_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.8 nA, 320 um2 against flicker noise
xmop2 mop_1 cmfb mop_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmop3 mop_2 cmfb mop_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmop4 mop_3 cmfb mop_4 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmop5 mop_4 cmfb mop_5 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmop6 mop_5 cmfb mop_6 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmop7 mop_6 cmfb mop_7 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmop8 mop_7 cmfb vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmon1 outn cmfb mon_1 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmon2 mon_1 cmfb mon_2 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmon3 mon_2 cmfb mon_3 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmon4 mon_3 cmfb mon_4 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmon5 mon_4 cmfb mon_5 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmon6 mon_5 cmfb mon_6 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmon7 mon_6 cmfb mon_7 vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmon8 mon_7 cmfb vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CMFB AMPLIFIER
* Two PMOS pairs compare each output with vcm. The output-side drains feed a diode whose
* mirror sets the current of the cmfb diode, so a rising common mode lowers the output sources.
xmct1 ct1 vbp vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmct2 ct2 vbp vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc1 sense outp ct1 vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmc2 vss vcm ct1 vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmc3 sense outn ct2 vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmc4 vss vcm ct2 vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmcd sense sense vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcm cmfb sense vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp1 cmfb cmfb mcp_1 vdd sg13_lv_pmos w=20u l=10u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u   ; five fingers of the output sources
xmcp2 mcp_1 cmfb mcp_2 vdd sg13_lv_pmos w=20u l=10u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u
xmcp3 mcp_2 cmfb mcp_3 vdd sg13_lv_pmos w=20u l=10u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u
xmcp4 mcp_3 cmfb mcp_4 vdd sg13_lv_pmos w=20u l=10u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u
xmcp5 mcp_4 cmfb mcp_5 vdd sg13_lv_pmos w=20u l=10u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u
xmcp6 mcp_5 cmfb mcp_6 vdd sg13_lv_pmos w=20u l=10u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u
xmcp7 mcp_6 cmfb mcp_7 vdd sg13_lv_pmos w=20u l=10u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u
xmcp8 mcp_7 cmfb vdd vdd sg13_lv_pmos w=20u l=10u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u

* NODE CAPACITORS
* 25 pF a side of each ladder node is drawn with the cell, in two 12.5 pF plates a side.
xcp1 outp vss cap_cmim w=91.23u l=91.23u
xcp2 outp vss cap_cmim w=91.23u l=91.23u
xcn1 outn vss cap_cmim w=91.23u l=91.23u
xcn2 outn vss cap_cmim w=91.23u l=91.23u

.ends milan_ota
