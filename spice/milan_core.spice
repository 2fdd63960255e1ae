* MILAN core: ladder, bias and the level shifters from the sequencer's supply
.subckt milan_core vdd vss vddd vcm inp inn outp outn en_a hold_cm_n hold_dm_n trim0 trim1 trim2 trim3

* LEVEL SHIFTERS
xsen vdd vddd vss en_a en_a_h en_a_hb milan_shift
xscm vdd vddd vss hold_cm_n hold_cm_nh hold_cm_h milan_shift
xsdm vdd vddd vss hold_dm_n hold_dm_nh hold_dm_h milan_shift
xst0 vdd vddd vss trim0 trim0_h trim0_hb milan_shift
xst1 vdd vddd vss trim1 trim1_h trim1_hb milan_shift
xst2 vdd vddd vss trim2 trim2_h trim2_hb milan_shift
xst3 vdd vddd vss trim3 trim3_h trim3_hb milan_shift

* BIAS
xbias vdd vss en_a_h trim0_h trim1_h trim2_h trim3_h vbp vbn milan_bias

* FILTER
xladder vdd vss vcm inp inn outp outn vbp hold_cm_h hold_dm_h en_a_hb milan_ladder

* ESTIMATED WIRE LOADS
* vbp runs past all five OTAs
xwbp vbp vss cparasitic c=150f
.ends milan_core
