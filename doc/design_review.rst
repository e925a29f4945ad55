Design review
=============

The front end measures the sensor by charge balance. The code ``CREF`` tracks
``Cx`` within one unit, so only a small residue passes through the charge
amplifier, the CDS clamps and the sample-and-hold to the comparator, whose
decision steps the code. Most of the findings below concern that chain, its
timing and the budgets that size it.

The plan has had two reviews, the design review of the architecture and a
second review of the plan. For each finding and case, this page gives the fix
that the project carries and the test or run that covers it. Where that test
does not exist yet, the row names the step of the plan's order of work that
adds it. Open parts are also rows of ``signoff/pending``, so you can follow
them in every sign-off run.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The charge of one side only reaches a fully differential amplifier
       whose input common mode floats. With ``Cx = 12 pF``, the code at mid
       scale and the typical corner, the reading was 10.83 pF, and a gain and
       offset fit still left 2.5 % of span. A dummy of bank plus pad matches
       the two feedback factors only when ``Cx`` is zero.
     - Blocker
     - Charge balance keeps the residue within one unit, with ``Cf = 2 pF``.
       The negative-side dummy is the bank plus 7 pF plus the pad. The
       remaining common-mode term (the plan's budget is 0.26 % of span) is
       in the error budget and in the model of both summing nodes.
     - Not yet. Step 5 adds the transfer bench at 2 pF and 12 pF. The
       independent model has no step of its own in the plan and is listed
       as pending.
   * - R2
     - The clamps were released 100 ns after reset, while the loop needs
       0.3 µs to 0.6 µs per time constant, and the excitation edge fell on
       the release. Most of the release step then survives CDS, so the OTA
       offset and the reset noise reach the reading, and a spacing of 4.9 µs
       barely rejects the carrier ripple.
     - Blocker
     - Reset opens at 5.0 µs and the clamps at 10.0 µs, more than seven
       time constants later at the slowest corner. The excitation follows
       at 10.1 µs after its own non-overlap, and the hold opens at 15.0 µs,
       so clamp and hold are 5.0 µs apart.
     - Not yet. Step 5 adds the phase generator with the transfer and noise
       benches, and the 40-sample transfer Monte Carlo, which carries the
       OTA offset into the reading.
   * - R3
     - Output branches of 1.5 µA against a tail of about 10 µA limit the
       slew. At ``Cx = 12 pF``, slow and cold with resistors high, the
       transfer takes longer than 5 µs on both kits.
     - Blocker
     - Each output branch carries at least half the tail, and the CMFB acts
       on the top sources. Charge balance limits the residue to 0.15 V
       differential.
     - Not yet. Step 5 adds the settling bench, and step 6 runs it at the
       slow, cold, resistors-high crossing.
   * - R4
     - The noise budget took an optimistic noise factor for the folded
       cascode and left out the MIM-high corner. SG13G2 at 85 °C with
       ``cap_cmim`` high then exceeds 1 fF, and both remedies in the plan
       broke the current budget.
     - Blocker
     - ``Cf = 2 pF`` with charge balance, 1 pF clamp and hold capacitors,
       ``gamma nf = 1.75``, and the noise referred with the realised ``Cf``
       from a replica unit. The plan's budget is 0.89 fF at the worst
       corner.
     - Not yet. Step 4 adds the OTA noise bench, and step 5 the noise bench
       of the front end at ``slow_hot`` with its transient-noise run.
   * - R5
     - The bias current spread was taken as 20 %. On SKY130 at 85 °C and
       1.62 V with ``res_xhigh_po`` 15 % low, the spread is about 1.5 to 1.6
       times and the average current exceeds 6 µA.
     - Serious
     - The budget uses the kit's own spread, the standby current is 2 % of
       the active current, and the fast, hot, resistors-low crossing is a
       corner of the project's configuration.
     - Not yet. Step 2 computes the current budget at that crossing, and
       step 5 adds the supply bench there.
   * - R6
     - At the MIM-low corner of SG13G2, 1.08 V and ``Cx = 12 pF``, a residue
       of 0.87 V left only 0.11 V for each output stack.
     - Serious
     - The residue is held to one unit, at most 0.18 V differential at MIM
       low. The bank of 63 units of 250 fF still reaches 13.5 pF there.
     - Not yet. Step 5 adds the settling and transfer benches at the
       corners, and step 6 runs ``make crossings``.
   * - R7
     - AC analyses were planned in the transfer state, which has no DC
       operating point. PSRR, loop gain and ``.noise`` would then come from
       a saturated amplifier without any sign of it.
     - Serious
     - PSRR is measured with transients and 1 MHz ripple. Loop gain and
       ``.noise`` run on the OTA with the top level's feedback network and
       DC paths in the bench. Every AC or noise bench checks its operating
       point and fails if it is off.
     - Not yet. Step 4 adds the loop-gain, OTA noise and PSRR benches, with
       a test that a bench with a wrong operating point fails.
   * - R8
     - Settling was read on the held output, which freezes 4.9 µs after the
       edge. Any amplifier, however slow, would then appear to settle in
       time.
     - Serious
     - The settling bench slows ``CLK`` so that the transfer state lasts
       40 µs, probes the OTA output, and prints both the crossing time and
       the error left at 4.9 µs.
     - Not yet. Step 5 adds the settling bench, and its measurement code
       gets tests on synthetic waveforms of 0.70 µs (must pass) and 0.75 µs
       (must fail).
   * - R9
     - The PSRR row did not bound the reading. With a free-running clock the
       CDS difference can double the ripple, and at 1 MHz the tail node is
       held by its capacitance, so a halved tail L hardly moves the row.
     - Serious
     - The row is measured on the held reading at four ripple phases. The
       tail-L fault is expected to survive and is listed, with the OTA's
       1 kHz supply rejection as a second look. The design is not
       unbalanced to catch it.
     - Not yet. Step 4 adds the PSRR bench and step 5 the fault entry with
       its listed outcome. Case 1 below changes the bench's clock.
   * - R10
     - The ring and shield check compared the GDS with a record that the
       same recipe wrote, so a ring deleted from the recipe left no trace
       and its fault passed.
     - Serious
     - Each cell declares its rings and shields in ``cells/CELL/guards.toml``.
       The layout recipe draws from that file, and the check holds the GDS
       to it.
     - In part. The comparator's four rings are declared in
       ``cells/strongarm_comparator/guards.toml``, and the recipe draws them
       from it. A device that the declaration leaves out or names twice
       stops the build, which the layout tests show. Step 3 adds the check
       and its tests, and step 5 the two planted faults.
   * - R11
     - With the CDS timing of R2, the 12 mV offset of a narrowed OTA input
       device cancels, and the comparator is not in the reading, so no row
       catches the fault.
     - Note
     - The fault is expected to survive and is listed with this reasoning.
       The design is not weakened to catch it.
     - Not yet. Step 5 adds the fault entry and its listed outcome.

Cases of the second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 37 25

   * - Case
     - Failing case
     - Status
     - Covered by
   * - 1
     - The PSRR bench runs ``CLK`` at 100 kHz, so clamp and hold sit exactly
       five ripple periods apart. Both CDS samples see the same ripple, and
       the row reads far better than the front end does with a
       free-running clock.
     - Not built yet. The PSRR bench must run ``CLK`` at 90.9 kHz, so that
       clamp and hold are 5.5 ripple periods apart, and take the amplitude
       of a sine fitted through the four phases.
     - Pending row ``tubcap:case4.1:psrr_clock``. The bench comes with
       step 4.
   * - 2
     - ``OUTP`` and ``OUTN`` hold the residue on a bare 1 pF per side. When
       the node's ADC connects, charge sharing shrinks the held residue, and
       no bench applies that load.
     - Not built yet. The ADC's input capacitance and read time must be
       stated with the operating conditions and applied in every bench of
       ``cap_afe`` that reads the outputs. A buffer is added, with its
       current in the budget, if the hold capacitor cannot drive the load.
     - Pending row ``tubcap:case4.2:adc_load``. The benches come with
       step 5.
   * - 3
     - A StrongARM latch returns both outputs low in reset, so a control
       unit that reads ``CMP`` just before the next ``START`` always reads
       ``Cx < Cref`` and walks the code to zero.
     - Fixed in the cell. ``strongarm_comparator`` holds ``CMP`` in a NOR
       latch until the next decision, and the comparator bench checks the
       hold in reset. The check in ``cap_afe`` is not built yet.
     - The comparator bench's ``hold_errors``, held to zero by the
       project's row ``comparator_hold`` at every SKY130 corner on the
       extracted layout. Pending row
       ``tubcap:case4.3:cmp_before_start`` for the transfer bench of
       step 5, which must read ``CMP`` just before the next ``START`` at
       the codes one unit either side of balance.
   * - 4
     - The settling budget needs output branches of 4.9 µA, but the current
       and noise budgets use 2.5 µA. With 4.9 µA the SKY130 fast, hot,
       resistors-low crossing passes 6 µA, and the higher noise factor of
       the larger sinks and sources eats most of the SG13G2 noise margin.
     - Not built yet. Both budgets must carry 4.9 µA branches, and levers
       that bring the crossing under 6 µA must be chosen before the OTA is
       sized.
     - Pending row ``tubcap:case4.4:branch_current``. The budgets come with
       step 2 and the supply bench at the crossing with step 5.
