Design review findings
======================

The plan was reviewed before design work by reading it against the specification and by
numerical models of the prototype ladder. No circuit was simulated in the review. A second
reading of the plan added R1 and R2. Each finding below lists the bench, row or run that
covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Plain weak-inversion pairs in the ladder give HD3 of -46.7 dBc at 0 C for 20 mVpp at
       10 Hz, because OTA1, OTA2 and OTA4 add in phase at 10 Hz.
     - row fails
     - Each input pair is linearised to at least twice the linear range of a plain pair.
     - OTA HD3 at ss, 0 C in milan_ota characterisation, Results; rows ``hd3`` and
       ``hd3_30mvpp`` (bench ``hd3``).
   * - D2
     - The output branches after current division set the noise; at 12 nS and ff, 70 C the
       noise reaches 36 to 48 uVrms.
     - row at risk
     - Gm of 20 nS (404 pF a side), output-branch devices at an inversion coefficient of 2 or
       more, OTA noise factor at most 5.
     - OTA noise factor at ff, 70 C in milan_ota characterisation, Results; row ``noise``
       (bench ``noise``).
   * - D3
     - Control lines high at vddd = 1.08 V into logic on vdd = 1.32 V leave PMOS devices
       partly on (15 to 200 nA) and set a wrong trim factor.
     - row at risk
     - A level shifter with no static current (milan_shift) on en_a, hold_cm, hold_dm and
       every trim bit.
     - Row ``powerdown_current`` (bench ``powerdown``); the supply crossings in MILAN
       crossings, Results.
   * - D4
     - A Gm read as i(outp)/v(inap,inan) is half the half-circuit figure and puts the edge at
       90 Hz.
     - minor
     - Gm is always the half-circuit figure, twice i(outp)/v(inap,inan).
     - OTA Gm bench (``gm_ns``) against the trimmed edge at tt.
   * - D5
     - A tail in moderate inversion at 0 C needs 120 to 220 mV of VSD, more than the 100 mV
       first asked.
     - minor
     - Every tail holds VDSsat plus 50 mV at ss, 1.08 V, 0 C.
     - OTA operating point at ss, 1.08 V, 0 C in milan_ota characterisation, Results; row
       ``edge`` at 0 C.
   * - D6
     - Sixteen equal steps from 0.78 to 1.30 put code 8 at 1.057 and leave 3.7 % spare at ff.
     - minor
     - Trim factor 0.76 + 0.04 x code, code 6 nominal.
     - Every bench prints ``trim_code``; the code must not be 0 or 15 at any corner.
   * - D7
     - A settled value read 100 ms after release can itself be 1.7 % off, which moves the
       settling figure from 0.13 to 0.47 mV.
     - minor
     - Target 0.3 mV at a 40 Hz edge; the settled value is read at least 200 ms after en.
     - Rows ``wake_time`` and ``wake_settling`` (bench ``wake``).
   * - R1
     - The drawn OTA cell held no capacitor, so its layout, extraction and LVS would prove
       nothing about the plates and their wiring, and adding them later would redo the cell.
     - plan fault
     - milan_ota holds 25 pF of cap_cmim a side to vss; the ladder keeps each node's
       remainder and the floating capacitors.
     - Every bench on the ladder simulates the capacitors inside the cell; the layout step
       draws them with it.
   * - R2
     - The output is the 50 Mohm ladder termination. A 1 Mohm load to common mode takes the
       gain to -34 dB, and 100 pA of input current difference shifts a side by 5 mV, with
       every row still passing on the 2 pF bench load.
     - integration
     - The port table and the datasheet limit each output to a MOS gate load of at most
       2 pF, with no resistive or switched-capacitor input, and at most 10 pA of leakage.
     - ``ac`` prints ``gain10_db`` with the 2 pF load; the limit is stated in the README's
       port table.

Checked and found sound in the same review: the node equations and signs of the DDA ladder
(DC gain +1), the prototype's edge, rejection, pole Q and settling, the 2 pF load, OTA gain
down to 34 dB, the active-current budget, the sensitivity of the rejection to mismatch,
rppd drift, en toggling at any phase, a stopped clock, and switch resistance and charge
injection at release.

Review of the first cut
=======================

The landed first cut was read and run: a clean-clone CI, the ff, 70 C mismatch run, the wake
and function waveforms, and the OTA's noise broken down by device.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - At 10 Hz the output sources carried 47 to 51% of the OTA's output noise, the tails 22 to
       26% and the input devices 5%. Noise factor 14.9, noise row 51.6 to 58.1 uVrms.
     - row fails
     - 12.5 nA of the 20 nA a side is subtracted before the dividers, so the output branches
       carry 0.75 nA for the same Gm; vbp sources are four-high 4u/10u stacks (milan_ota
       characterisation, "Why the output branches set the noise").
     - ``ota_noise`` prints the share of each device group; row ``noise`` at every corner.
   * - N2
     - 3 of 30 mismatch samples at ff, 70 C below 30 dB (least 26.6 dB); the row ran at tt alone.
     - row fails
     - The row runs at every corner; the new cell's tails and subtraction track, and the edge
       drifts less (N3).
     - Row ``rejection_mismatch`` at three corners.
   * - N3
     - Edge +5.7% from 27 to 70 C at ff (tt +1.9%); rejection 39.9 dB and 59 to 61 Hz 34.6 dB.
     - row at risk
     - The bias current rises 20% from 27 to 70 C at ff against 13.5% from UT and rppd; part is
       gate-drain leakage in the beta multiplier. The second cell's gm per current falls
       faster, which cancels more of it (Design failures, "Edge drift at ff, 70 C").
     - Rows ``edge`` and ``rejection`` at 0, 27 and 70 C.
   * - N4
     - ``.options rshunt=1e12`` in startup, wake and func hid floating nodes in power-down.
     - row at risk
     - Clamps on every power-down node of milan_bias, common-mode switches on en_a_hb in
       milan_reset, and clamps in milan_ota on the tails, the subtraction nodes and the
       diodes. No bench sets rshunt, and a transient operating point fails a run.
     - startup, wake, func and powerdown at three corners.
   * - N5
     - ``make tt`` stopped on a fresh machine whose python3 has no numpy.
     - minor
     - ``make`` builds .venv from requirements.txt and the co-simulation library itself.
     - ``make tt`` in a fresh clone with an empty HOME and a system python without numpy.
   * - N6
     - A 1 us enable edge stopped the transient on 'timestep too small'.
     - minor
     - Recorded as a simulator limit (Design failures, "Start-up transients stopped at the
       enable edge"); benches drive 200 ns edges through 1 kohm.
     - startup and wake at three corners.

Review of the second OTA cell
=============================

The redesigned milan_ota was reviewed by reading the specification, the architecture and the
new cell alone, and by simulating the cell at the three corners (ota_gm, ota_noise and
ota_hd3 and decks of the reviewer's own).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ff, 70 C the diode stacks run at VGS = VDS of 44 mV (mirp, mirn), 86 mV (vsub) and
       39 mV (sense), under the 4 UT (118 mV) of saturation. The sink-to-diode ratio is 0.131
       instead of 0.100 (tt 0.104), the CMFB mirror gives 0.69 instead of 0.33 (output common
       mode +24 mV), and Gm with a PTAT bias falls 2.9% from 27 to 70 C at ff.
     - row at risk
     - None in this cell. Raising the diodes' current density eightfold costs a fourfold sink
       area or sixteen-high stacks and their flicker noise. The rows hold: at ff the edge
       moves from 45.2 to 46.2 Hz and the rejection stays above 43 dB at 70 C.
     - Rows ``edge`` and ``rejection`` at 0, 27 and 70 C; stretch row ``rejection_59_61``.
   * - V2
     - The output branches of 0.75 nA limit the output current to about 0.86 nA a side. The
       busiest OTAs need 29.6 nA a side per volt of input at 45 Hz and 14.3 nA/V at 60 Hz, so
       the output clips near 25 mV peak of input at 45 Hz and 53 mV peak at 60 Hz (ideal
       Gm-C model of the ladder; a 120 mVpp input at 45 Hz is compressed 4.2 dB on the
       schematic at tt).
     - integration
     - The input range is stated with the port table (README, "Ports"); mains pickup at the
       input must stay within it. More range costs noise (less subtraction) or a push-pull
       output.
     - Rows ``hd3`` and ``hd3_30mvpp`` at 10 Hz; the range itself is not a row.
   * - V3
     - In power-down the cmfb node has no clamp and an OTA leaks 3.2 nA at ff, 70 C, 1.6 nA of
       it through xmcm and the cmfb diode; vsub, mirp and sense are held by idle diodes alone.
     - minor
     - Clamps on mirp, mirn, vsub, sense, pdp, pdn and the six tails (pd port). cmfb keeps its
       diode to vdd, since a clamp there needs a second control line.
     - Row ``powerdown_current`` at ff, 70 C.

Checked and found sound in the same review: tail, cascode and subtracting-stack headroom at ss,
1.08 V, 0 C (least margin 128 mV), junction and gate leakage into the running cell at ff, 70 C
(165 pA into each pd node, common mode), the CMFB loop's sign, recovery from either rail and
settling after hold_cm releases, DC gain (41.6 dB at ff), wake from power-down into the
intended state with no second stable state found, and mismatch over 30 seeds (output offset
current 7.3 pA a side at tt, Gm 0.65%).

Review of the drawn cell, the model and the sequencer
=====================================================

The landed design was run again in a clean clone, read block by block and held against cases
that no bench ran. The rows below are those of this review that the layout, the physical
estimate and the operating conditions answer; its remaining findings are listed in
signoff/pending until they are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - wake did not finish at ff_1v32_0c and at the two passive crossings of tt, nor the loaded
       start-up at tt_rbcs_cwcs_27c, with any integration setting; the hold lines rose from 0 V
       about 0.5 us into every whole-circuit run, and the power-down operating point fell back to
       a transient one at tt and ss.
     - serious
     - Part fixed. The holds are active low in the RTL and the core closes its switches on the
       shifted complement, so every sequencer output is 0 V in reset and the operating point is
       the reset state (Design failures, "Sequencer hold lines started low in co-simulation").
       Still open: the transient fallback in power-down at tt and ss, the list of integration
       settings with its crawl guard, and the leakage shunt with its comparison run. The shunt
       must hold no gate, and in power-down the cmfb gate of milan_ota is held by no device yet.
     - Benches ``wake``, ``func`` and ``startup`` at three corners in the sign-off recorded in the
       README, "Results"; the open items ``power_down_op`` and ``crossings`` in signoff/pending.
   * - P5
     - The cmfb bench of milan_ota fed vbp from an ideal 10 nA into four PMOS diodes, with no
       trim.
     - rule
     - vbp comes from the schematic of milan_bias with its level shifters, at the code that the
       core's own trim search picks at 27 C; the bench prints the code, vbp and the bias current,
       and fails on a transient operating point or an output common mode more than 50 mV from
       vcm.
     - Row ``cmfb_stability`` of the drawn cell in the sign-off recorded in the README,
       "Results"; OTA cell layout, "Results".
   * - P7
     - With every NMOS tie row of milan_ota cut to 11 um, N+ lay beyond 20 um of a substrate
       tie and the kit's DRC passed, because its LU.b flags only an N+ shape lying wholly out
       of range.
     - tool
     - layout/rules.py measures every part of N+ against the ties grown by 20 um, and counts
       the wide-metal spacing violations of Metal1 to Metal5 and TopMetal2 as the
       specification gives them.
     - Rows ``lub_tie_reach``, ``m1_wide_space``, ``mn_wide_space``, ``m_10um_space`` and
       ``tm2_wide_space`` of bench ``rules`` on the drawn cell; planted fault
       ``tie_rows_short``, in the sign-off recorded in the README, "Results".
   * - P8
     - Within each matched sub-pair of a doublet the two devices' centroids lay 6.7 um apart
       in y; the p and n branch pairs were mirrored about their diode, 34 to 117 um apart; the
       plates ran p n n p p n.
     - claim
     - Single fingers split into halves and crossed in the middle of the doublet; p and n rows
       interleaved in one array each for the dividers and sinks, the subtraction, the sources
       and the vbp stacks; eight plates in the order p n n p n p p n.
     - Centroid offsets printed by layout/milan_ota.py and tabled in OTA cell layout,
       "Matching" (``make gds`` of commit 4f59e9d).
   * - P10
     - The datasheet gave no outline or area, and the filter holds about 538,000 um2 of MIM,
       three times the kit's recommended chip total (MIM.gR, 174,800 um2).
     - integration
     - A physical section with the drawn cell's size, a floorplan estimate of the macro from
       doc/floorplan.py, and the MIM total stated as a recommendation that the macro exceeds,
       because the noise row sets Gm and with it the capacitance. An area goal of 60,000 um2
       holds the drawn cell.
     - MILAN datasheet, "Physical"; goal ``milan_ota.area_um2`` in signoff/milan_ota.toml.
   * - P11
     - The layout and OTA notes gave 124 MOS, 10 ports and 49,611 um2 for a cell of 148, 11 and
       51,638 um2; the wake table's clock edges read 31, 46 and 121 for 32, 47 and 122; the
       flow's DRC was the platform's minimal deck; the fill filter dropped any rule that
       mentions density; the netlist merge added junction areas by terminal name; the model
       was compared at its own trim code.
     - claim
     - Counts and area from the named run; wake table corrected; the kit's KLayout deck runs
       on the routed sequencer with the fill rules left out by name; junction areas follow
       their nets; the model is compared at the transistors' trim code.
     - OTA cell layout and milan_ota characterisation notes; milan_seq, "Flow"; unit tests of
       milan/netlist.py and flow/figures.py; row ``model_agreement`` in the sign-off recorded in the README, "Results".
   * - P15
     - Core trimmed, 10 mV DC input, enabled after ready; vdd falls to 0 V for 1 ms and
       returns. The output stays more than 0.5 mV off for about 50 ms while ready stays high,
       because the sequencer has no input from the vdd domain.
     - integration
     - The datasheet states the supply rule (vdd within range before en rises, en cycled after
       vdd falls below 0.6 V) with the measured disturbance, the output common mode's offset
       from vcm at each corner and the recovery after an input overload. A power-good line
       from the bias to the sequencer is left for a later version.
     - Bench ``recovery`` at three corners (``make operating``); MILAN datasheet, "Operating
       conditions".
   * - Q2
     - A reference taken late in the wake transient reads whatever ringing is left there, and
       in the planned 50 Hz mode would fail a passing circuit.
     - serious
     - The wake bench takes the settled output from the running core's DC solution with the same
       code and the same 10 mV input, and checks that operating point (output common mode within
       50 mV of vcm, vbp current 5 to 20 nA). The trim search's operating points get the same
       check.
     - Row ``wake_settling`` in the sign-off recorded in the README, "Results".
