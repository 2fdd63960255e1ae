* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 {vcm}

* SOURCE
* 10 kohm a side, with its common mode cm_offset above vcm. The corners leave cm_offset at 0;
* signoff's own .param lines follow the deck's and so override it.
.param cm_offset=0
vicm icm vcm {cm_offset}
esp srcp icm sig 0 0.5
esn srcn icm sig 0 -0.5
rsp srcp inp 10k
rsn srcn inn 10k

* LOAD
clp outp 0 2p
cln outn 0 2p

* TRIM PINS
* Set by the trim search in the control block.
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0

xcore vdd 0 vddd vcm inp inn outp outn en_a hold_cm_n hold_dm_n trim0 trim1 trim2 trim3 milan_core

* TEMPERATURE SENSE
* Reads the temperature in force, so the control block can return to the row's after trimming.
btemp temp_sense 0 v=temper

* ENABLE AND HOLDS
* Enable high through the sequencer's 1 kohm output bridge with 100 fF of pin and wire, holds released,
* as the sequencer leaves them once ready; the power-down deck alters them after the trim.
* Last in the file, where each deck had them: placed before the trim pins they moved the edge at
* tt, 70 C by 0.016% through the solver's ordering alone.
ven en_s 0 {vddd}
ren en_s en_a 1k
cen en_a 0 100f
vhcm hold_cm_n 0 {vddd}
vhdm hold_dm_n 0 {vddd}
