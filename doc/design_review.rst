Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They were given only the requirements and the plan, worked concrete cases
through it with hand calculations and short ngspice runs of single kit devices
and stand-in circuits, and reported the faults they could show. The plan was
fixed before layout started, and no limit of the specification was eased.

The first table holds the findings of that review (the design review of the
first plan, findings 1 to 7 and its smaller corrections). The second holds the
cases of the second review of the plan, the third the faults that two further
reviewers found in the rules we added for those cases, and the fourth finding
8 of the third round. Then follow the review of the power half layout, the
review of the detectors of ``ols_ctrl``, and the fourth round, which
reviewed the plan's amendment for the whole block's cost, the wider fingers
and the offset in the sizer. A covering test that does not exist
yet names the step of the plan's order of work that builds it; every such
test also stands as a row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. The Split & Filter capacitor starts empty at enable: with the
       amplifier unbiased while EN is low, M3 copies M1 alone and switching
       on into the hard short peaked at 150 to 500% overshoot.
     - Blocks the overshoot row at every corner.
     - Amplifier and mirror stay biased while EN is low, a PMOS holds GATE at
       VIN, GATE is held for at least 5 RF CF after power-up, and the
       ``short`` bench and the sizer's overshoot estimate start from the
       EN-low state.
     - ``short`` bench, row ``overshoot``, at every corner and every
       ``lsc`` of the locked row on the extracted block, and the arrivals of
       ``make powerup`` on the schematic (``doc/design.rst``, Switching into
       a short). ``ols_ctrl`` keeps its bias and mirror running with EN low
       and connects the amplifier only once a replica of M2's gate has
       settled. No case overshoots: 0.066% at most (ss_cold, 1 uH) in the
       two-core sign-off run of ``.ci/run`` at 569c9da, on the extracted
       halves.
   * - 2. The limit does not act while the switch is in triode: with RS alone
       in MS's source a 25 ohm overload stayed fully on at 70 to 79 mA, and
       the loop had two operating points at ss_hot into 20 ohm.
     - The block's main function fails for overloads.
     - RP = RS/N in MP's source from the same resistor unit, so MS is an exact
       copy of MP in every region. ``ols_power`` draws RP, RS and RREF from one
       res_generic_po unit (100 in parallel, 2 in series, 249 in series).
     - Row ``limit`` at ``rsc`` 0.1 and 25 ohm, from the ``limit`` bench on
       the extracted ``ols_limiter``. Since 90b56ae that bench solves from
       the schematic's limit state at the corner, not from the fully-on
       state, because signoff's HSPICE compatibility sends Newton from GATE
       near VSS into gmin or source stepping; so a second operating point
       such as the one at ss_hot would not be sought there (row
       ``case:limit_fully_on_start``). The 25 ohm overload landing on the
       switched-on block, a case of the ``powerup`` bench of the next issue,
       is to show in time whether the limit is reached from fully on.
       ``loop`` is step 3.
   * - 3. Turning off during an inductive short drives VOUT to about
       -I sqrt(L/cdom), -22 V at 20 uH.
     - Overstresses the 1.8 V switch after almost every short.
     - Turn off through the loop by ramping IREF to zero over about 10 us,
       then release GATE, plus the clamp diode DCL from VSS to VOUT, which
       ``ols_power`` contains. The second review sharpened the release (case
       B below).
     - ``short`` bench, row ``turnoff_undershoot``, at every corner and
       ``lsc`` on the extracted halves: -0.156 V at worst (tt_cold, 20 uH) in the
       two-core sign-off run of ``.ci/run`` at 569c9da. ``ols_ctrl`` ramps IREF
       to zero through its cascode gate.
   * - 4. The doublet acts on only half of the amplifier's signal, so a
       product-form model overstated the phase margin at 20 uH by 5 to 10 deg.
     - Risks the phase margin row, the sizer comparison and the
       ``filter_cap_cut`` fault.
     - The sizer derives the whole folded stage with both paths, and the split
       moves to about 1:6 with gm1 RF of at least 10.
     - ``loop`` bench (row ``phase_margin``), the sizer comparison and the
       ``filter_cap_cut`` fault. Not built yet: steps 3 and 4.
   * - 5. The Miller effect lowers the inductive pole to 85 to 165 kHz at
       20 uH.
     - Blocks the phase margin row at ff_cold and the 10 deg agreement.
     - The model includes Cgd and RP and must reach 50 deg at every point
       before layout.
     - ``loop`` bench at ff_cold and 20 uH and the sizer comparison. Not built
       yet: step 3.
   * - 6. Supply ripple reaches REF later than SNS and is rectified into a
       limit shift of 1.6 to 7.4%.
     - Can fail the ripple row once the mux is wired.
     - CREF of about 5 pF from REF to VIN, which ``ols_power`` contains, and the
       ``ripple`` bench carries 0.5 pF from SNS and from REF to VSS.
     - ``ripple`` bench, row ``ripple_shift``, every corner (step 5). CREF
       is in ``ols_power``, and the amplifier's REF and SNS inputs are the
       gates of one input pair in ``ols_ctrl``.
   * - 7. CI time had no margin: about 485 ngspice runs, 45 to 70 minutes on
       two cores.
     - Blocks landing on a two-core machine.
     - One ngspice process per corner in the comparison, MP drawn with few
       wide fingers, windows sized to the event, five inductances for the
       overshoot row, stage times printed by CI.
     - The stage times that ``.ci/run`` prints on every landing.
   * - Smaller corrections: sense gain 0.17 to 0.23, saturation current 0.43
       to 1.1 A, MS against MP 2.0 to 2.2% sigma, res_high_po moving 14% over
       the corners.
     - Numbers only.
     - The plan uses the corrected numbers, and RP, RS and RREF share one
       resistor unit.
     - The device tables of step 3 and the ``limit_sigma`` stretch row (step
       5).

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification. Each was
checked against the plan with a hand calculation. The parts they concern are not built
yet, so the rule each needs is written into the description of the part in
``doc/design.rst`` (Rules for the parts not built yet), and the case stands in
``signoff/pending`` until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A. The power-up hold is timed from VIN, so an IBIAS that arrives 50 us
       after VIN, with EN high and a hard short present, releases GATE about
       10 us after VIN with no current in M1, M2 or the amplifier. That is the
       state of finding 1, which overshot by 150 to 500%. Held for the plan.
     - Blocks the overshoot row for a late bias, which no bench showed.
     - The hold of at least 5 RF CF is counted from the moment M2's gate has
       settled, not from VIN. Without IBIAS only a weak bias-free pull-up acts
       on GATE, and when the bias arrives the strong hold waits until GATE is
       near VIN (rows A1 to A3 below give the reasons).
     - ``benches/powerup.sp``, cases 1 to 12, by ``make powerup`` on the
       extracted halves at every corner (f9990cb): no arrival overshoots,
       0.014% at most (ss_cold). The sign-off runs the arrival through 20 uH
       at tt, ss_cold and ff_hot (row ``powerup_overshoot``).
   * - B. Turn-off pulls GATE to VIN while current still flows. After the IREF
       ramp the loop regulates to Vos/RP, 1.3 mA for a 1 mV offset, and
       releasing GATE at once rings VOUT to -1.3 mA sqrt(20 uH/100 pF) =
       -0.58 V. A 20 mA load through 20 uH below the limit is cut at once and
       DCL clamps only near -0.7 V. Held for the plan.
     - Fails the ``turnoff_undershoot`` row for about 30% of parts and for
       loads below the limit.
     - Once the sensed current has fallen below about 4 mA after the ramp,
       GATE is released by a current of at most 1 uA (about 0.3 V/us)
       instead of being switched.
     - ``turnoff_load`` bench (90 ohm through 20 uH), row
       ``turnoff_load_undershoot``: -0.019 V at worst (ss_hot) in the two-core
       sign-off run at 569c9da; it first found the hold
       timer cutting the switch at -0.77 V, now eight times longer.
       ``turnoff_offset`` bench (3-sigma offset in the SNS wire), row
       ``turnoff_offset_undershoot``: with 20.3 mV (three times the corrected
       offset sigma) -0.152 to -0.337 V, below -0.3 V at the three cold
       corners, listed in
       ``signoff/pending`` with the amplifier's offset as its cause.
   * - C. Selecting REF on the test mux during a short shares charge between
       a 10 pF pad at 0 V and CREF: REF falls from VIN - 0.04 V to about
       0.59 V and recovers over about 0.3 us, so GATE is pulled down and the
       switch carries far more than its limit. Held for the plan.
     - Drives the switch far past its limit whenever REF is monitored.
     - The mux REF channel is fed from a replica IREF/RREF leg that the
       amplifier does not use.
     - A mux bench that selects the channel with a discharged 10 pF pad while
       the limit holds a hard short. Not built yet: step 7.

Review of the added rules
-------------------------

The rules written for cases A to C change the plan, so each version went to a
reviewer who had no part in it and was given only the requirements, the plan
and the rules. Both reviewers worked with single kit devices and stand-in
circuits (an ideal or behavioural amplifier, hold and pull-up), because none of
the control half existed then. The rules in ``doc/design.rst`` take in every fault
below. The third round reviewed them in that form and found case 8, whose
fix ``ols_ctrl`` follows.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1. The first form of rule A held GATE at VIN by a switch whenever IBIAS
       was absent. Losing IBIAS while the limit holds a short through 20 uH
       then cuts the switch hard: VOUT fell to -0.49 to -0.81 V over the
       corners in the reviewer's stand-in runs.
     - Fails the ``turnoff_undershoot`` row whenever IBIAS falls with EN.
     - Without IBIAS only a bias-free weak pull-up of at most 0.1 uA acts on
       GATE, and IBIAS must stay present for 25 us after EN falls.
     - ``make powerup`` on the extracted halves (f9990cb), departures with
       IBIAS first and the dropouts into the held short: -0.28 V (ff_cold) to
       -0.39 V (ss_hot) over the corners, and the sign-off's 5 us dropout
       -0.308 to -0.341 V (row ``powerup_undershoot``),
       because the amplifier's output rises before the transmission gate
       opens, as the Split & Filter mirror's output collapses first (row
       ``case:powerup_ibias_loss``).
   * - A2. The weak pull-up, left on while the bias is present, is a standing
       current into GATE that the amplifier can only absorb by an input offset
       of 1.1 to 4.4 mV, which moves the limit by 3 to 12% over the corners.
     - Blocks the ``limit`` row.
     - The weak pull-up is switched off whenever the bias is present.
     - Row ``limit`` (step 2).
   * - A3. A bias that returns after a dropout engaged the strong hold while
       the switch still carried the short's current, cutting it hard: -0.61 to
       -0.83 V for a return 5 us after the loss.
     - Fails the ``turnoff_undershoot`` row after any bias dropout.
     - On bias arrival the amplifier's output and the strong hold stay off
       until a comparator shows GATE within a small margin of VIN.
     - ``make powerup`` (schematic), cases 13 to 18: no corner engaged the
       hold on the bias's return; the loss itself fails (row
       ``case:powerup_ibias_loss``).
   * - B1. Rule B stated a release of about 0.1 V/us for 1 uA; MP's gate
       capacitance near threshold makes it 0.3 V/us. Releasing from 5 mA or
       more fails the row, so "once the loop has settled" must be defined.
     - Wrong figure, and a condition the ``turnoff_undershoot`` row depends
       on.
     - The figure is corrected, and the release starts once VIN - SNS is
       below 3 mV (about 4 mA).
     - ``turnoff_offset`` bench, row ``turnoff_offset_undershoot``
       (pending).

Review of the power half layout
-------------------------------

The power half was redrawn so that its extraction with wire resistance is
cheap to simulate (``doc/design.rst``, The switch array and Simulation cost).
The segmentation changes how the sense copy is built: RP is now 50 segments
of two units each, and MS with RS sits in a span of its own as a copy of a
segment at 1/8 of its current, with RS's top head as the Kelvin point for
both SNS and REF. The amended plan went to a reviewer who had no part in it
and was given only the requirements, the plan and the amendment. The reviewer
worked from hand calculations, ngspice runs of single kit devices and an RC
ladder of the gate bar, and a small Magic test cell of the ring.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. The 40 us reference run costs about 115 CPU-s against the 80 CPU-s
       budget, so the ``short`` and ``powerup`` benches of the plan would need
       about 145 to 150 CPU-minutes in CI against 120.
     - Blocks landing once every bench exists.
     - None in the layout yet (six attempts in ``doc/design.rst``). The
       benches of step 2 must plan their CI cases against the measured cost:
       transient benches at tt and two extreme corners, only the
       ``powerup`` cases that gate a row in CI and the rest in the long
       form, dropout cases started from the limit's operating point.
     - ``make simcost``, rows ``simcost:tran_6us`` and ``simcost:cpu_40us``
       in ``signoff/pending``, and the stage times that ``.ci/run`` prints.
   * - 2. On-resistance at ss_hot with Magic's high-corner contact and sheet
       values and the metal at 125 C comes to about 2.95 ohm, against
       3 ohm. Signoff's extraction uses the nominal values.
     - Thin margin that no bench shows.
     - The VOUT spines were widened from 4 to 8 um (2.732 to 2.615 ohm at
       ss_hot on signoff's extraction). A shorter VOUT route out of the
       middle of each band is left open.
     - Row ``on_resistance`` at every corner, and
       ``case:ron_high_corner`` in ``signoff/pending``.
   * - 3. The n-ring sits in a well frame of its own and is tied to VIN at
       one corner. In a Magic test cell an n-tap ring in its own well, tied
       to nothing, passed DRC and did not appear in the extraction, so a
       missing tie would pass DRC, LVS, every bench and our guard ring check.
     - A guard ring that can float unseen.
     - Open: the guard ring check must trace the n-ring to VIN and the
       p-ring to VSS.
     - ``tests/test_guard_ring.py`` ``test_rings_tied_to_nothing_fail``, a
       listed miss (expected to fail until the check traces ties), and
       ``case:ring_tie`` in ``signoff/pending``.
   * - 4. The amendment stated 100 MP segments; the floor plan gives 50 of 8
       fingers, and the six dummies of the sense span are a device of the
       schematic.
     - Wrong count in the amendment.
     - The design notes give the counts that the generator writes (50 MP
       segments, 100 RP units, one dummy device of 6 fingers), and note that
       the loop model must count the dummies' gate.
     - The netgen report of ``signoff run``.

The reviewer also found these sound: the gate bar fed from one end (the
mean finger lags by 0.55 deg at 230 kHz in an RC ladder of the bar), the
scaling of the sense span and its centroid, the Kelvin point against the VIN
drops (about 0.5% of the limit per mV between MP's heads and the Kelvin head),
the kit's rules of the row stack-up (poly.9, poly.4, difftap.3, nwell.2a and
LU.3), the ripple path and self-heating (about 0.3% of the limit). Not
checked: electromigration, the limit at other corners, the real amplifier,
the clamp's substrate injection, mismatch and area.

Third round of the plan
-----------------------

A third reviewer read the rules above as the design notes gave them and ran
stand-ins of MP without an amplifier. The plan took in the fix before
``ols_ctrl`` was drawn, and the enable of ``ols_ctrl`` follows it.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8. After the bias returns, nothing drives GATE. With the weak pull-up
       off whenever the bias was present and both the amplifier and the hold
       waiting for GATE near VIN, a 5 us IBIAS dropout left GATE about 1.2 V
       under VIN with no driver, and a 25 ohm overload then drew 66 to
       74 mA.
     - Fails the limit row after any short bias dropout.
     - The weak pull-up is on whenever neither the amplifier nor the hold
       drives GATE. With EN high the amplifier is connected once the M2
       replica shows the mirror settled, whatever GATE is doing. The hold
       applies only with EN low.
     - ``benches/powerup.sp`` by ``make powerup`` on the extracted halves,
       every corner (f9990cb), and the sign-off's row ``powerup_end`` at tt,
       ss_cold and ff_hot: every case ends with a check that the switch
       regulates or is off, and none stalled. The 25 ohm overload after a
       5 us dropout lands before the amplifier has reconnected, so the switch
       carries its fully-on current until then, and is in the limit band
       50 us after landing (row ``powerup_limit``, 49.0 to 51.4 mA at
       569c9da; row ``case:powerup_overload_reconnect``). In ``ols_ctrl`` the state logic is
       static CMOS on the signals ``rdy``, ``conn``, ``rel`` and ``hold``
       (``orglimitsizer.ctrl``).

Review of the control half's detectors
--------------------------------------

Two detectors of the plan sit at the supply rail: the hold engaged once GATE
is within about 50 mV of VIN, and the release started once VIN - SNS is under
3 mV. We proposed to replace both by detectors in the current domain (a
replica of MP against a sink, and the end of the IREF ramp read on a replica
of IREF) and to fix the ramp's shape and the mirror-settled detector. The
amendment went to a reviewer who had no part in it and was given only the
requirements, the plan and the amendment. The reviewer worked with kit
devices and stand-ins (a behavioural amplifier, ideal sinks and switches) in
ngspice. The amplifier core was designed while the review ran; the detectors
and the ramp were drawn after it, with the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. A 2 um replica of MP with its drain on the comparator node cut MP
       at up to 7.5 mA (ff_cold), because DIBL at L 0.15 um differs between
       its drain voltage and MP's. VOUT reached -2.80 V.
     - Fails the undershoot row at the cold corners.
     - The replica is one 10 um finger (MRM) whose drain a common-gate nfet
       (MHC) holds near VSS, and the comparison is made on that nfet's
       drain. On the schematic the hold engaged at 0.07 to 0.13 mA at six
       corners (``make turnoff``).
     - ``short`` and ``turnoff_load`` benches on the extracted block, and
       the departures of ``make powerup`` on the schematic.
   * - 2. At ff_hot MP carries about 0.7 mA with its gate at VIN, so a
       faithful replica never reads under 0.2 mA and the hold never engages.
     - Medium. GATE stays driven by the release and the weak pull-up.
     - A timer started with the release engages the hold. With the first
       timer (about 5 us) the hold came at ff_hot 4.8 us after the release,
       at 1.2 mA, and VOUT stayed above -0.11 V (``make turnoff``); that
       timer cut a switch still fully on into 90 ohm through 20 uH (-0.77 V),
       so its plate is now eight times larger (``doc/design.rst``, Enable,
       start-up and turn-off).
     - ``short`` and ``turnoff_load`` benches at ff_hot, and the departures
       of ``make powerup``.
   * - 3. Releasing at IREF 5% with 1 uA left 8 to 14 mA flowing and gave
       -0.33 to -0.39 V with a 3 mV offset.
     - Fails the undershoot row at every corner with a 3-sigma offset.
     - The release current is about 250 nA (MREL). On the schematic,
       without an offset, the turn-off reached -0.07 to -0.20 V.
     - ``turnoff_offset`` bench, row ``turnoff_offset_undershoot``
       (pending).
   * - 4. A 90 ohm load through 20 uH is not caught by the loop before the
       release, and with 250 nA the hold comes 23 to 32 us after EN falls.
     - Medium. Breaks the 25 us for which IBIAS is promised.
     - Open: IBIAS must be promised for 40 us after EN falls.
     - ``review:ibias_after_en`` in ``signoff/pending``, and the
       ``turnoff_load`` bench, row ``turnoff_load_undershoot``.
   * - 5. EN falling inside an IBIAS dropout can start the release from the
       full limit, because the end of the ramp is read on IREF alone (-0.68
       to -1.02 V in the stand-in).
     - Medium.
     - The release is armed only once the amplifier has driven GATE with EN
       high since the bias last settled, held on a small capacitor (a
       latch flipped state in our 50 ns-step transients). With EN falling
       2 us into a 5 us dropout, no corner released, and VOUT stayed above
       -0.10 V (``make turnoff``, dropout case).
     - ``make turnoff``, dropout case, on the schematic; the ``powerup``
       cases end with EN falling after the bias has returned, not inside a
       dropout, so none covers it yet.
   * - 6. A square-law ramp of IREF's gate spreads 1.9 times over the
       corners.
     - Medium: the slope budget and the IBIAS time cannot both hold.
     - The ramp now squeezes IREF through its cascode gate on a bias line of
       its own (finding 8 below). It still spreads: on the schematic the
       release came 13 to 33 us after EN falls (``make turnoff``).
     - ``review:ibias_after_en``.
   * - 7. The mirror-settled detector tripped at 4.5 RF CF at 125 C.
     - Low.
     - The replica's time constant is 2 RF CF (RFR equal to RF, CFR two
       plates of CF's size).
     - ``make powerup`` at tt_hot, ss_hot and ff_hot (schematic): every
       arrival held the limit without overshoot.
   * - 8. Reconnecting the discharged ramp capacitor to the bias line pulls
       the line down and resets the settle detector, so a re-enable waits the
       whole settle time. We saw the same on the schematic: the bias line
       fell from 0.67 V to 0.37 V and M1's gate collapsed, which pulled GATE
       down at about 1 V/us.
     - Low for the rows, high for the soft start.
     - IREF's gate stays on the bias line, and the ramp acts on IREF's
       cascode gate, which a transmission gate joins to a bias line of its
       own (MPR, MNR). The bias line no longer moves at enable.
     - ``startup`` bench, which prints the soft-start slope, and its hand
       check in ``tests/test_limit_hand.py``.
   * - 9. The soft start is the tail current times tanh of the reference
       voltage over 2 n Vt, about 0.12 V/us, not the tail over the gate
       capacitance.
     - Low.
     - The hand check uses the amplifier's sink current from a simulation
       with GATE held.
     - ``tests/test_limit_hand.py``.

The reviewer found sound: the collapse of the bias under a held short (only
the weak pull-up then acts), the state table (no state leaves GATE
undriven), the 0.2 mA threshold once the replica reads MP correctly, the
replica of IREF as the end-of-ramp detector, the bias-present detector, and
releasing at IREF 5% with the lower release current. Not checked: the loop
with the real amplifier, mismatch, the clamp diode, inductances other than
20 uH, VIN ramps and ripple.

Fourth round: the whole block's cost, the wider fingers and the offset
------------------------------------------------------------------------

After ``ols_ctrl`` was built, the plan was amended so that the whole block
fits the CI budget and the amplifier's offset is sized with the doublet. One
reviewer who had no part in the amendment read the requirements, the amended
plan and our design notes, and ran four small ngspice stand-ins of kit
devices. The findings below are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9. The schematic wrote a multi-unit device as one instance with
       ``m``, and the kit divides its mismatch by the square root of its own
       ``mult``, so the whole device drew one sample. Forty seven-unit nfet
       diodes read 1.92 mV sigma with ``m = 7`` and 0.67 mV with
       ``mult = 7``, and ``make offset`` read 14.98 mV where the extracted
       block implied about 6 mV.
     - The ``turnoff_offset`` case was set 2.4 times too hard, and a sizer
       held against that Monte Carlo would oversize the mirror.
     - The netlist writer puts ``mult`` beside every ``m`` on a kit device
       (``netlist.units``). ``make offset`` now reads 6.78 mV sigma, and
       ``turnoff_offset`` carries three times that, 20.3 mV.
     - ``tests/test_netlist_units.py`` (every multiplied kit device carries
       ``mult``) and ``tests/test_mismatch_draws.py`` (40 seven-unit draws
       within 25% of one unit's sigma over the square root of 7, and ``m``
       alone outside that band). ``tests/test_offset_hand.py`` holds
       ``make offset`` against the 40 samples of the sign-off within a factor
       of 0.65 to 1.55 (``doc/design.rst``, Amplifier offset). Signoff's LVS
       passes with ``mult`` in the schematic.
   * - 10. A Split & Filter mirror sized for offset alone (units of about
       12 by 12 um) meets every listed constraint, but M2's own gate and the
       diode node's load turn 42 deg of lead at 230 kHz into 10 deg of lag.
     - A model without the mirror's own capacitances would report a doublet
       that the extracted loop does not have.
     - The model carries M2's gate on CF and M1's and M3's gates on the diode
       node, the sweep holds the diode node's pole at five times the
       crossover or more and RF times M2's gate capacitance under the
       doublet's time constant, and the area is printed against the stretch
       row.
     - The sizer's sweep and its comparison with the extracted loop. Not
       built yet (rows ``unbuilt:sizer:model``, ``unbuilt:sizer:sweep`` and
       ``unbuilt:sizer:compare``).
   * - 11. ``powerup`` at three corners does not fit CI: at about 2.2 s per
       us of events on the halves, 19 cases of 100 to 200 us cost 3.5 to 7
       CPU-hours.
     - Blocks the 60-minute CI rule on every landing.
     - The sign-off runs a short form of three cases, one for each kind of
       row (an arrival through 20 uH, a 5 us bias dropout into the held
       short, the 25 ohm overload after a dropout), the dropouts from saved
       operating points; ``make powerup`` runs all 19 cases at every corner.
       The switching benches run on the two extracted halves with
       ``ols_ctrl`` at capacitance only, held to the whole block by
       ``make halves``.
     - Rows ``powerup_overshoot``, ``powerup_undershoot``, ``powerup_limit``
       and ``powerup_end`` of ``signoff/limiter.toml``, and the stage times
       of the two-core CI run (``doc/design.rst``, Simulation cost).
   * - 12. No two corners are worst for every ``powerup`` case, and choosing
       by undershoot would never run an ff corner, where MP leaks at VIN and
       the hold comes from the timer.
     - Regressions of the end-state check and of the overload case could
       pass CI unseen.
     - The CI corners are fixed by mechanism: tt, ss_cold and ff_hot. The
       long form runs all seven.
     - The ``powerup`` rows, whose ``corners`` and reason name those three,
       and ``make powerup``.
   * - 13. "Few wide fingers" is bounded by the sense ratio and by the kit's
       latch-up rule LU.3: with P = 100 RP units and MS one whole finger the
       finger is at most 20 um at N = 200, and 20 um fingers need n-taps on
       both sides of every row.
     - The realistic cut is about half the fingers, not more.
     - MP is 200 fingers of 20 um, MS is one finger with an off finger on the
       other side of its SNS stripe, tap pieces alternate between the two
       sides of each row, and the MS trim is recut to 12 runs
       (``doc/design.rst``, The switch array).
     - Magic's full DRC rules in ``signoff run``, ``make sensecopy`` (the
       ideal-loop limit within 0.27% of 50.05 mA at every corner), the
       ``ron`` row, ``make simcost`` and the stage times of the two-core CI
       run.

The reviewer held sound: extracting ``ols_ctrl`` with capacitance only for
the benches that switch in time, the gain and quiescent constraints of the
sweep, the 3.6% mismatch total, and the order of work. The routing rule that
the amendment took from our notes (no net along another's track on the next
layer) rested on a wrong reading of the coupling: the 1,014 pairs were
crossings, not overlaps, and Magic couples every edge to other metal within
8 um, so nets sharing a channel couple almost all to all. What cut the
coupled pairs of ``ols_ctrl`` from 1,304 to 778 was a floor plan of channels
by function (``doc/design.rst``, ols_ctrl layout).

