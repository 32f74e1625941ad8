Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They were given only the requirements and the plan, worked concrete cases
through it with hand calculations and short ngspice runs of single kit devices
and stand-in circuits, and reported the faults they could show. The plan was
fixed before layout started, and no limit of the specification was eased.

The first table holds the findings of that review (the design review of the
first plan, findings 1 to 7 and its smaller corrections). The second holds the
cases of the second review of the plan, which concern parts that are not built
yet, and the review of the rules we added for them. A covering test that does
not exist yet names the step of the plan's order of work that builds it; every
such test also stands as a row in ``signoff/pending``.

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
     - ``short`` bench, row ``overshoot``, every corner and inductance.
       Not built yet: step 2 of the order of work (the control half).
   * - 2. The limit does not act while the switch is in triode: with RS alone
       in MS's source a 25 ohm overload stayed fully on at 70 to 79 mA, and
       the loop had two operating points at ss_hot into 20 ohm.
     - The block's main function fails for overloads.
     - RP = RS/N in MP's source from the same resistor unit, so MS is an exact
       copy of MP in every region. ``ols_power`` draws RP, RS and RREF from one
       res_generic_po unit (100 in parallel, 2 in series, 249 in series).
     - Row ``limit`` at ``rsc`` 0.1 and 25 ohm, ``limit`` and ``loop`` started
       from the fully-on state. Not built yet: step 2 (``limit``) and step 3
       (``loop``).
   * - 3. Turning off during an inductive short drives VOUT to about
       -I sqrt(L/cdom), -22 V at 20 uH.
     - Overstresses the 1.8 V switch after almost every short.
     - Turn off through the loop by ramping IREF to zero over about 10 us,
       then release GATE, plus the clamp diode DCL from VSS to VOUT, which
       ``ols_power`` contains. The second review sharpened the release (case
       B below).
     - ``short`` bench, row ``turnoff_undershoot``. Not built yet: step 2.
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
     - ``ripple`` bench, row ``ripple_shift``, every corner. Not built yet:
       step 5.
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
worked through by hand against the plan; the parts they concern are not built
yet, so the rule each needs is written into the description of the part in
``doc/design.rst`` and the case stands in ``signoff/pending`` until its bench
exists.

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
     - GATE is held at VIN while IBIAS is absent, and the hold of at least
       5 RF CF starts when M2's gate has reached its operating level, not when
       VIN comes up.
     - A ``powerup`` bench with VIN, IBIAS and EN arriving in each order into
       the hard short. Not built yet: step 2.
   * - B. Turn-off pulls GATE to VIN while current still flows. After the IREF
       ramp the loop regulates to Vos/RP, 1.3 mA for a 1 mV offset, and
       releasing GATE at once rings VOUT to -1.3 mA sqrt(20 uH/100 pF) =
       -0.58 V. A 20 mA load through 20 uH below the limit is cut at once and
       DCL clamps only near -0.7 V. Held for the plan.
     - Fails the ``turnoff_undershoot`` row for about 30% of parts and for
       loads below the limit.
     - After the ramp, GATE rises to VIN at a limited rate of about
       0.1 V/us instead of being switched.
     - ``short`` bench with a 3-sigma amplifier offset and a turn-off bench
       with a 90 ohm load through 20 uH. Not built yet: step 2.
   * - C. Selecting REF on the test mux during a short shares charge between
       a 10 pF pad at 0 V and CREF: REF falls from VIN - 0.04 V to about
       0.59 V and recovers over about 0.3 us, so GATE is pulled down and the
       switch carries far more than its limit. Held for the plan.
     - Drives the switch far past its limit whenever REF is monitored.
     - The mux REF channel is fed from a replica IREF/RREF leg that the
       amplifier does not use.
     - A mux bench that selects the channel with a discharged 10 pF pad while
       the limit holds a hard short. Not built yet: step 7.
