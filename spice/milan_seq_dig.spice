* The library path is relative to the working directory, so plain ngspice runs
* start in the project root, and decks run by signoff pass
* library="$ROOT/build/cosim/milan_seq_cosim.so".
.subckt milan_seq_dig vddd vss en clk en_a hold_cm_n hold_dm_n ready params: library="build/cosim/milan_seq_cosim.so"

* INPUT BRIDGE
ainput [%vd(en vss) %vd(clk vss)] [den dclk] milan_seq_input
.model milan_seq_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100n fall_delay=100n

* SEQUENCER
* Bits go most significant first: in_vec is {en, clk} and out_vec is
* {en_a, hold_cm_n, hold_dm_n, ready}. A delay under the first time step makes
* d_cosim warn of an impossible delay, hence 200 ns.
asequencer [den dclk] [den_a dhold_cm_n dhold_dm_n dready] milan_seq_logic
.model milan_seq_logic d_cosim simulation={library} delay=200n

* OUTPUT BRIDGE
* Output levels follow the parameter vddd, not the vddd pin, which carries no
* current. Every output is 0 V in the operating point, which is also its
* reset level.
aoutput [den_a dhold_cm_n dhold_dm_n dready] [%vd(en_a vss) %vd(hold_cm_n vss) %vd(hold_dm_n vss) %vd(ready vss)] milan_seq_output
.model milan_seq_output dac_bridge out_low=0 out_high={vddd} t_rise=200n t_fall=200n

.ends milan_seq_dig
