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
