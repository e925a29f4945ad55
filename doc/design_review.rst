Design review
=============

The front end measures the sensor by charge balance. The code ``CREF`` tracks
``Cx`` within one unit, so only a small residue passes through the charge
amplifier, the CDS clamps and the sample-and-hold to the comparator, whose
decision steps the code. Most of the findings below concern that chain, its
timing and the budgets that size it.

The plan has had five reviews: the design review of the architecture, a
second review of the plan, a review of the plan's changes, a review of the
OTA, bias and bank plan, and a review of the OTA's mode changes. For each
finding, this page gives the fix that the project carries and the test or run
that covers it. Where that test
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
     - In part. The independent model solves both summing nodes and agrees
       with ngspice within 0.02 % at 2 pF and 12 pF on both kits, and the
       sizing's common-mode term agrees with it (its tests). Step 5 adds the
       transfer bench at 2 pF and 12 pF.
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
     - In part. The sizing gives each branch twice the current that the
       largest kick steers, and checks slewing, at every condition. Step 5
       adds the settling bench, and step 6 runs it at the slow, cold,
       resistors-high crossing.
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
     - In part. The sizing's noise budget at every condition, worst at
       85 °C with the MIM high on both kits (sizing run of 2026-12-20).
       Step 4 adds the OTA noise bench, and step 5 the noise bench of the
       front end at ``slow_hot`` with its transient-noise run.
   * - R5
     - The bias current spread was taken as 20 %. On SKY130 at 85 °C and
       1.62 V with ``res_xhigh_po`` 15 % low, the spread is about 1.5 to 1.6
       times and the average current exceeds 6 µA.
     - Serious
     - The budget uses the kit's own spread, the standby current is 2 % of
       the active current, and the fast, hot, resistors-low crossing is a
       corner of the project's configuration.
     - In part. The sizing's current budget at every crossing takes the
       resistor's spread from the kit's models, on SKY130 with the body
       card's own temperature coefficient because ngspice drops it (pending
       row ``tubcap:kit:sky130_resistor_tc``). Step 5 adds the supply bench
       at the crossing.
   * - R6
     - At the MIM-low corner of SG13G2, 1.08 V and ``Cx = 12 pF``, a residue
       of 0.87 V left only 0.11 V for each output stack.
     - Serious
     - The residue is held to one unit, at most 0.18 V differential at MIM
       low. The bank of 63 units of 250 fF still reaches 13.5 pF there.
     - In part. The sizing's headroom of every stack at every condition,
       with the largest residue while tracking. Step 5 adds the settling and
       transfer benches at the corners, and step 6 runs ``make
       crossings``.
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

Findings of the second review of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The PSRR bench runs ``CLK`` at 100 kHz, so clamp and hold sit exactly
       five ripple periods apart. Both CDS samples see the same ripple, and
       the row reads far better than the front end does with a
       free-running clock.
     - Blocker
     - The PSRR bench runs ``CLK`` at 90.9 kHz, so that clamp and hold are
       5.5 ripple periods apart, and takes the amplitude of a sine fitted
       through the held reading at four phases.
     - The sizing's PSRR budget takes the CDS difference at 5.5 periods
       (a factor of 2) and prints the 5.0-period case beside it (0). The
       bench comes with step 4, and its rules stand in the pending row
       ``tubcap:bench:psrr``.
   * - S2
     - ``OUTP`` and ``OUTN`` hold the residue on a bare 1 pF per side. When
       the node's ADC connects, charge sharing shrinks the held residue, and
       no bench applies that load.
     - Serious
     - The ADC samples the CDS nodes on its own 1 pF per side, connected in
       the transfer state and opened at the hold edge. The comparator holds
       the CDS nodes on capacitors of its own.
     - The sizing code carries the ADC's load in the divider ``g``, the
       settling load and the noise. The transfer and settling benches must
       carry it too (pending rows ``tubcap:bench:transfer`` and
       ``tubcap:bench:settling``).
   * - S3
     - A StrongARM latch returns both outputs low in reset, so a control
       unit that reads ``CMP`` just before the next ``START`` always reads
       ``Cx < Cref`` and walks the code to zero.
     - Serious
     - ``strongarm_comparator`` holds ``CMP`` in a NOR latch until the next
       decision.
     - The comparator bench's ``hold_errors``, held to zero by the
       project's row ``comparator_hold`` at every SKY130 corner on the
       extracted layout. The transfer bench must read ``CMP`` just before
       the next ``START`` at the codes one unit either side of balance
       (pending row ``tubcap:bench:transfer``).
   * - S4
     - The settling budget needs output branches of 4.9 µA, but the current
       and noise budgets used 2.5 µA. With 4.9 µA the SKY130 fast, hot,
       resistors-low crossing passes 6 µA, and the higher noise factor of
       the larger sinks and sources eats most of the SG13G2 noise margin.
     - Blocker
     - The budgets carry the real branch currents, and the levers of the
       plan are computed from the gm/ID tables before the OTA is sized.
     - Answered by the sizing run of 2026-12-20 (``python3 -m tubcap.sizing
       --sweep --doc``). With the plan's constant-gm core and branches of
       half the tail, SKY130 reaches 11.31 µA at its worst condition (ff,
       85 °C, 1.98 V, resistors low) and 1.051 fF, and SG13G2 7.06 µA and
       0.920 fF. A bias referred to ``VREF``, a quarter bias during reset,
       1 % standby, branches sized from the real kick and folding devices at
       the lowest gm/ID that the headroom allows bring SKY130 to 5.31 µA and
       0.866 fF, and SG13G2 to 4.57 µA and 0.840 fF, with settling at 90 %
       of its limit at the slowest condition on both kits. The budgets and
       their tests are in ``tubcap.sizing``, and the page
       ``doc/sizing.rst`` holds every table.

Findings of the review of the plan's changes
--------------------------------------------

The figures of the sizing in this table come from the sizing run of
2026-12-20 (``python3 -m tubcap.sizing --sweep --doc``), which also wrote the
hand-sizing page.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The clamp and hold ``kT/C`` were not referred through the CDS
       divider. On SG13G2 at 85 °C with the MIM high, ``Cc = Ch = Cadc =
       1 pF`` and a divider of 0.31, the clamp gives 0.38 fF and the hold
       0.25 fF, which with the OTA's 0.93 fF make 1.04 fF against 1 fF.
     - Blocker
     - The ADC samples the CDS node directly, the comparator's hold
       capacitors leave the reading, every term is referred through
       ``1/g``, ``Cc`` is large so that ``g`` stays above about 0.5, and the
       ADC's own ``kT/Cadc`` is stated apart.
     - The sizing's noise budget (``g`` is 0.71 at typical on both kits
       with ``Cc = 4 pF``). Tests: the review's case gives 0.38 fF through
       ``1/g``, a lower divider gives the larger term in both orders, the
       sizing's terms equal the independent model's, and a heavier ADC load
       raises the clamp term although it adds capacitance. The noise bench
       must refer the same way (pending row ``tubcap:bench:noise``).
   * - T2
     - The settling window was taken as 4.9 µs with a non-overlap of up to
       0.3 µs, and timed from the excitation edge. On SKY130, slow, -40 °C,
       resistors high, ``Cx = 12 pF``, tau is 0.70 µs with the ADC's load,
       4.7 µs are left, and 0.12 % remains at the hold edge.
     - Blocker
     - The window is timed from the clamp edge, the non-overlap is at most
       0.1 µs at the slowest corner, and tau is at most 0.71 µs including the
       ADC's load.
     - The sizing's settling budget, which sizes the tail for 4.5 µs from
       the clamp edge at every condition. Test: with the edge 0.1 µs late,
       0.69 µs passes and 0.72 µs fails, a pair that a window timed from
       the excitation edge would both pass. The settling bench must keep the
       rule (pending row ``tubcap:bench:settling``).
   * - T3
     - Capacitance from ``SENSE`` to ``VDD`` injects ripple on one side
       only. 0.2 pF of ESD junction to ``VDD`` gives 4 mV at the output for
       20 mV of ripple, which is 14 dB.
     - Serious
     - ``SENSE`` has no junction or well to ``VDD``, at most 10 fF to
       ``VDD``, stated in the datasheet and carried in the PSRR bench.
     - The sizing's PSRR budget, which reproduces the review's 14 dB in its
       tests and finds that 40 dB allows 15.0 fF on SKY130 and 14.1 fF on
       SG13G2 with the OTA's own rejection at 55 dB. The bench must carry
       10 fF (pending row ``tubcap:bench:psrr``).
   * - T4
     - PSRR measured after the divider reads about 10 dB better than the
       reading. An OTA whose CDS difference is 0.6 mV (30.5 dB in the
       reading) reads 40.6 dB on the pins with ``g = 0.31``.
     - Serious
     - The fitted amplitude is referred to the OTA output through ``g``
       measured in the same run.
     - The sizing's PSRR budget is referred to the OTA output and prints how
       much better the pins would read (2.7 dB to 3.2 dB with the chosen
       ``g``). The bench must refer through ``g`` (pending row
       ``tubcap:bench:psrr``).
   * - T5
     - ``cmp_errors`` of zero can't hold with a quarter-unit hysteresis.
       Inner ``Cx`` points at whole units leave zero residue at typical, and
       at MIM +14 % a residue of +0.10 unit sits inside the hysteresis, so
       one neighbour code always counts as an error.
     - Serious
     - Only residues beyond the hysteresis plus four sigma of the offset
       count, the inner ``Cx`` points lie off whole units, the residue may
       reach 1.6 units while tracking, and a closed-loop run shows tracking.
     - The sizing's CDS budget, whose residue range (one unit, the
       hysteresis and three sigma of the comparator's offset limit) stays at
       or under 1.46 units on both kits. The transfer bench must keep the
       rule (pending row ``tubcap:bench:transfer``).

Findings of the review of the OTA, bias and bank plan
-----------------------------------------------------

The figures of the sizing in this table come from the sizing run of
2026-12-21 (``python3 -m tubcap.sizing --sweep --doc``). The first pass's
figures were taken with the same code on the first pass's devices, so that
each finding's term is counted in both.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With the CMFB on the PMOS top sources, the output common mode
       follows 0.78 of 20 mV of 1 MHz ripple. The summing nodes are 33.8 pF
       and 28.8 pF at ``Cx = 12 pF``, so the common mode returns through
       ``Cf`` as a differential input: 28.4 dB (SKY130) and 27.2 dB (SG13G2)
       a sample, about 20 dB after CDS, against 40 dB.
     - Blocker
     - The CMFB acts on the NMOS sinks. The top sources and the tail are
       biased from gate lines referred and decoupled to ``VDD``, and the
       pair's n-well sits on its common source. The sizing computes the
       OTA's own rejection at ``Cx = 2 pF`` and 12 pF from the gate lines'
       share of the ripple, the CMFB, the return through
       ``Cf (1/C+ - 1/C-)`` and three sigma of the top sources' mismatch.
       With 30 fF of line to ground against 3 pF of decoupling (1 %), the
       first pass's devices gave 50.2 dB on SKY130 and 52.8 dB on SG13G2,
       against the OTA's 55 dB. With 6 pF (0.5 %) and the second pass's
       devices they give 57.6 dB and 59.6 dB, with an output common-mode
       ripple of at most 0.24 mV and 0.21 mV, where 0.34 mV and 0.33 mV
       leave 55 dB.
     - The sizing's row ``ota_psrr`` (55 dB) and its tests: the review's
       case gives 27.7 dB a sample at tau 0.5 µs, and the common-mode
       ripple and rejection of a sizing record are worked again by hand.
       The line's capacitance and the CMFB's share are assumptions until
       the OTA's bench measures the common-mode ripple (pending row
       ``tubcap:bench:psrr``, step 4 of the plan's order).
   * - U2
     - 1/f noise was left out of the noise budget, and CDS with samples
       5 µs apart does not remove it above about 30 kHz. From the kits'
       own ``.noise``, SG13G2 adds 0.72 fF (1.03 fF at typical, 1.11 fF at
       worst) and SKY130 0.44 fF (0.97 fF at worst), against 1 fF.
     - Blocker
     - The gm/ID tables carry each device's 1/f drain noise at 10 kHz and
       its slope between 1 kHz and 10 kHz. The sizing refers the pair's,
       the sinks' and the top sources' 1/f noise to the input and
       integrates it through the loop's pole and ``|2 sin(pi f T)|^2`` with
       ``T = 5 µs`` at every condition. With the term counted, the first
       pass's devices reach 1.12 fF (SKY130) and 1.19 fF (SG13G2) at worst.
       The SG13G2 pair goes from 0.5 µm to 1.5 µm long (135 µm² a side
       instead of 15 µm²) and its load from 1.5 pF to 2.25 pF; the SKY130
       pair goes to 0.7 µm at gm/ID 19, its sinks from 4 µm to 8 µm and its
       top sources from 2 µm to 6 µm. The worst noise is then 0.899 fF and
       0.852 fF, of which 0.32 fF is 1/f.
     - The independent model carries the same term, and a slow test holds
       it against one ``.noise`` run of a sized device on each kit within
       20 % (ratios 1.001 on SG13G2 and 0.994 on SKY130 in the slow run of
       ``tests/test_model.py`` on 2026-12-21). The sizing's
       integral agrees with the model's within 0.1 %, and the tables' 1/f
       columns are worked by hand in their tests. The noise bench must
       filter the spectrum the same way (pending row
       ``tubcap:bench:noise``).
   * - U3
     - The timing and supply sections contradicted the sizing's levers.
       SKY130 at ff, 85 °C, 1.98 V, resistors low, with the old phases,
       gives 6.75 µA with the resistor's card coefficient against 6 µA, but
       reads 6.03 µA or less in ngspice, where ``res_xhigh_po`` is flat.
     - Blocker
     - The plan's timing and supply tables were rewritten to quarter bias
       during reset and 1 % standby. The sizing's supply and settling
       tables give each condition's figure with the card's coefficient and
       again with the resistor as ngspice simulates it. At the worst
       condition SKY130 draws 5.315 µA with the card and 4.77 µA as
       simulated. Its slowest settling is 4.50 µs with the card (ss,
       -40 °C, resistors high) and 4.21 µs as simulated (ss, 85 °C).
     - The sizing's tables, and a test that works the simulated figure
       by hand on stand-in passives. The supply and settling benches must
       print the card-scaled figure (step 5 of the plan's order; the
       resistor's row is ``tubcap:kit:sky130_resistor_tc``).
   * - U4
     - The OTA's offset moves each output by ``Vos / (2 beta)``, about
       10 mV per sigma. A 10 mV operating-point window fails about a third
       of 40 samples, and on SG13G2 at ss, 85 °C, 1.08 V a three-sigma
       offset leaves 25 mV of output-low margin against 50 mV.
     - Costs margin
     - The sizing takes the offset from the kit's threshold mismatch of the
       drawn pair, sinks and top sources, referred to the input through
       their gm, and puts three sigma of it over ``2 beta`` into both output
       stacks. The first pass's devices give 1.12 mV (SKY130) and 1.08 mV
       (SG13G2), against the review's 1.16 mV and 1.28 mV. The second pass's
       larger pair and longer folding devices give 0.51 mV and 0.44 mV,
       13 mV and 11 mV a side at three sigma, and the smallest headroom is
       84 mV and 70 mV.
     - A test works the offset and its swing by hand from the kit's
       coefficients. The ``ota`` bench must give its DC paths an offset gain
       near 1 or apply its window to the common mode only (step 4 of the
       plan's order).
   * - U5
     - The SG13G2 pair's table row (26.37 µm by 0.5 µm, 6.94 µA) gave VSG
       0.380 V at gm/ID 22, where a direct run needs 0.476 V at gm/ID 20.8.
       The 24.02 µm by 2 µm p cascode disagreed too.
     - Costs margin
     - The tables are swept at 5 µm, and the kits' models give a finger of
       another width a different current per µm. In ngspice runs of
       2026-12-21 at tt and 27 °C, an ``sg13_lv_pmos`` finger of 0.5 µm
       length at 0.4 V carried 0.40 µA/µm at 5 µm, 0.20 µA/µm at 20 µm and
       0.040 µA/µm at 26.37 µm, and a SKY130 pfet of 1 µm length at 0.9 V
       carried 2.9 times more per µm at 1 µm than at 5 µm. Every device is now drawn
       as units of 5 µm in parallel. The pair takes an even number a side,
       rounded up, and its current is sized again for the drawn width. A
       pair drawn so keeps the table's headroom and settling, and the
       review's 98 mV loss applies only to a single finger, which no cell
       may draw.
     - The sizing command runs each chosen device directly in ngspice at its
       own length, units and current and fails on a miss of more than 20 mV
       in VGS or 5 % in gm/ID. All twelve devices of the run of 2026-12-21
       came within 0.5 mV and 0.3 %. A slow test runs the devices of
       ``doc/sizing.toml`` the same way, and another put one 25 µm finger
       84 mV away from five 5 µm units at 6.94 µA (slow run of
       ``tests/test_direct.py`` on 2026-12-21).

Findings of the review of the OTA's mode changes
------------------------------------------------

The review took the drawn OTA's figures from its sign-off runs of 2026-12-21.
The rows below give what the project has built against each finding so far.
V2 and V5 are answered with the bias generator, and V1, V3 and V4 are open,
each as a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The extracted SG13G2 OTA carries 2.65 mV to 2.99 mV of output
       common mode for 20 mV of 1 MHz on ``VDD``, 34 dB to 37 dB in the
       reading from that path alone.
     - Blocker
     - Open. The ``ota`` bench must give each ripple path's share before
       the lever is chosen.
     - ``tubcap:ota:cm_ripple``
   * - V2
     - With the card's coefficient of ``res_xhigh_po`` the bias at the
       slow, cold crossing is 14 % low, and the SKY130 OTA needs about
       5.3 µs to settle.
     - Blocker
     - The bias is referred to ``res_high_po`` on SKY130 and to ``rppd`` on
       SG13G2, whose coefficients ngspice applies. The SKY130 current is
       about 4 % stronger at -40 °C than at 85 °C, and the SG13G2 current
       about 1 % (schematic runs of 2026-12-21 at tt). The ``ota`` bench
       takes its reference from the extracted bias generator, and the slow,
       cold crossing at the low supply is a corner of the SKY130
       configuration with the row ``ota_settle`` (4500 ns from the clamp
       edge) on both kits.
     - The ``bias`` bench at every corner, the ``ota`` bench at the new
       corner, and the slow test of the current's temperature coefficient
       against the resistor's card in ``tests/test_bias.py``, which SKY130
       misses by half a point (``tubcap:bias:temperature_coefficient``).
   * - V3
     - The release step at the longest delays leaves 0.19 % to 0.25 % of
       span at the clamp edge with the clamped load.
     - Serious
     - Open, with the phase generator's delays.
     - ``tubcap:cell:phase_generator``
   * - V4
     - Held gate lines start at zero after power-up, and their diodes
       can't restore them in 0.5 µs.
     - Serious
     - Open, with the OTA's mode changes.
     - ``tubcap:ota:bias_settle``
   * - V5
     - The sign-offs and pytest took the CI budget before the front end's
       checks started.
     - Serious
     - pytest runs on every core, the slow test against the hand sizing
       reads the sign-off's own run, and the README keeps each bench's cost
       in core-seconds per corner and per sample.
     - CI's own timing, printed per sign-off and for pytest.
   * - V6
     - The ``ota`` bench read the step and gate lines against levels inside
       their windows, on ideal ``VCMI`` and ``VCMO``.
     - Serious
     - Read against a 40 µs transfer state and full-bias operating points,
       plus two steps on the generator's references.
     - ``tests/test_ota_bench.py``
