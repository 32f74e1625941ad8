ols_limiter design notes
========================

``ols_limiter`` is a PMOS high-side switch between the always-on 1.8 V rail
(VIN) and a power-gated domain (VOUT), with a closed loop that limits the
switch current to 50 mA. It has two halves so the loop can be broken on one
wire for the Tian probe: ``ols_power`` holds the switch and everything that
carries or senses the load current, and ``ols_ctrl`` holds
the error amplifier, the Split & Filter mirror, the bias and the enable. This
release contains ``ols_power``. The method follows Current Limiter Stability
Optimization for High-Side Power Switches in Automotive Applications
(Chapter 2 for the loop model, Section 3.2 for the Split & Filter mirror).

ols_power
---------

How the limit is set
~~~~~~~~~~~~~~~~~~~~

MP carries the load current through RP in its source. MS is a copy of MP,
N = 200 times smaller, with RS = N RP in its source, and shares MP's gate and
drain. The amplifier in ``ols_ctrl`` compares SNS (the RS/MS node) with
REF = VIN - IREF RREF and moves GATE until they are equal, so MS carries
IREF RREF/RS and MP carries N times that.

RP, RS and RREF are drawn from one resistor unit, so every ratio is a ratio of
whole units. With P units in parallel for RP, S in series for RS and K in
series for RREF, N = P S and the limit is

    I_lim = IREF K P (1 + 1/N) = 2 uA x 249 x 100 x 1.005 = 50.05 mA

whatever the unit's resistance at a corner. The unit's own heads and contacts
are part of every unit, so they cancel as well.

Devices
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Drawn
     - Role
   * - MP
     - pfet_01v8
     - 400 fingers of 10 um at L 0.15 um, 5 rows of 80
     - switch, source SP, drain VOUT, body VIN
   * - MS
     - pfet_01v8
     - 2 fingers of 10 um at L 0.15 um, at the centre of the middle row
     - sense copy, source SNS, drain VOUT
   * - RP
     - res_generic_po
     - 100 units in parallel
     - VIN to SP
   * - RS
     - res_generic_po
     - 2 units in series
     - VIN to SNS
   * - RREF
     - res_generic_po
     - 249 units in series
     - VIN to REF, carries IREF
   * - CREF
     - cap_mim_m3_1
     - 2 plates of 35.2 x 35.2 um, top plate on REF
     - holds REF on VIN at 10 MHz
   * - DCL
     - diode_pw2nd_05v5
     - 8 n+ fingers of 4 x 30 um in their own p-tap ring
     - clamps VOUT below VSS

The resistor unit
~~~~~~~~~~~~~~~~~

The unit is a 4 um wide, 5 um long body of res_generic_po (48.2 ohm/sq, so
60 ohm) with a head at each end holding 2 rows of 11 poly contacts. It is the
same unit for RP, RS and RREF because two resistor kinds would move apart by
several percent over the corners and temperature, and the limit is a ratio of
these resistors.

The unit is chosen for the current in RP. At the limit every RP unit carries
0.5 mA indefinitely (0.125 mA per um of width), and when a short lands on the
switched-on block each unit carries up to about 10 mA for the microseconds the
loop needs to catch it. Metal cannot serve, because RREF must then be 19 kohm
of the same material, and a narrow unit would leave RP with too few contacts:
each poly contact is about 150 ohm, so the 22 contacts of a head add about
7 ohm per head, already a quarter of the unit. With 100 units RP is about
0.84 ohm (body and heads), which puts the sense voltage at the limit near
42 mV, and RREF is 249 units, about 21 kohm.

MS at the centre
~~~~~~~~~~~~~~~~

MS is the pair of fingers on either side of one source stripe at the centre of
the middle row. Each MS finger then has exactly the contacts and neighbours of
an inner MP finger: its source stripe is shared with one other finger, like
every inner MP source stripe, and its drain stripes are shared with MP. Its
centroid is the array's centroid. We did not spread single MS fingers over the
row ends, although the plan asks for MS spread through the array: with two
fingers in all, a lone finger at a row end owns a whole source stripe, which
halves its contact resistance (about 20 ohm per stripe in extraction) and
moves its source by a few mV against MP's, worth several percent of the limit.
Spreading two pairs would need fingers of 5 um and 800 MP fingers, which the
design review ruled out for extraction size and CI time.

Layout
~~~~~~

The cell is one column. From the bottom: the clamp diode in its p-tap ring,
the VOUT bus, the switch array in its two guard rings, a routing channel, the
RP/RS bank, the RREF bank and CREF. All ports are on met1 to met4 at the left
edge, where ``ols_ctrl`` will sit.

The array rows alternate a poly gate bar and an n-tap strip between them, so
no p+ diffusion is more than 15 um from a well tie (Magic's LU.3) and every row
is contacted at one end of its gates at least. Source and drain stripes rise on
met1 to two met2 straps per row, and met3 straps cross all rows: source straps
leave at the top into the RP bank's SP bar, drain straps at the bottom into the
VOUT bus. The sense pair's source stripe leaves on its own met3 line up the
middle of the array into the RS lead.

MP sits in an n-tap ring tied to VIN, inside a p-tap ring tied to VSS, both
contacted all the way round. Extraction carries no substrate coupling, so a
missing ring would not show in any simulation. Our own check,
``python -m orglimitsizer.checks.guard_ring``, finds MP's p+ transistor
diffusion and requires both closed rings around it, each with contacts at
most 1.0 um apart along its centre line and an li loop over them. The fault
``guard_ring_removed`` drops the rings' tap diffusion in a copy, and the check
must fail on it.

The RS and RREF tops meet at one point of the VIN bus (the Kelvin point at the
top of the RS lead), so a drop along the VIN bus does not reach the comparison
of SNS with REF.

Measured
~~~~~~~~

``ols_power`` is clean in the kit's DRC (KLayout deck and Magic's full rules),
matches its netlist in LVS, and passes the LEF check. Its area is
27,275 um2. The on-resistance below is the ``ron`` bench (10 mA from VIN to
VOUT with GATE held at VSS) on the netlist that ``signoff`` extracts with wire
resistance, from the sign-off run of ``make test`` on this release.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ron (ohm), at most 3
     - 2.115
     - 2.058
     - 2.190
     - 2.399
     - 2.497
     - 1.847
     - 1.972

The hand calculation in ``tests/test_ron_hand.py`` gives 1.89 ohm at tt: the
channel of one finger from a single-device run (328.6 ohm, so 0.821 ohm for
400 fingers), RP from a single-resistor run of the body (61.1 ohm) with two
heads of 22 poly contacts at Magic's 152 ohm (0.759 ohm for 100 units), the
p+ contacts of MP's stripes at Magic's 585 ohm (0.198 ohm), and the met3
straps out of the array (0.112 ohm). Extraction is 12% higher, mostly because
it adds spreading in the contact heads and stripes that the hand sum leaves
out. The test holds the two within a factor of 1.3.

Wire resistance in this extraction depends on how cuts are drawn. Magic lumps
a merged cut array into one node and treats the metals above and below it as
one sheet, so a long overlap filled with one array extracts as a single metal.
Our via stacks and bus joints therefore use square blocks of at most 3 x 3
cuts, spaced wider than Magic merges them, which brought the extracted metal
close to sheet values. Each MP finger also has a licon at its middle, without
which Magic gives a stripe about 177 ohm instead of about 24 ohm.

Two figures of this extraction are known to read away from the hand values.
CREF extracts at 5.22 pF against 5.00 pF from the model, because Magic counts
met4 over met3 across the whole plate. The clamp diode carries about 86 ohm of
well resistance per finger in the extraction with wire resistance, so its
forward drop at 50 mA reads about 1.35 V instead of 0.80 V; the diode only
matters once VOUT is already far below the turn-off undershoot limit.

Known weakness of the sense copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MS's source path carries none of the metal that MP's source current crosses
between the VIN pin and the fingers. In this extraction that metal is about
0.15 ohm against RP's 0.84 ohm. By our estimate it lowers the current MP
carries for a given MS current by about 4% in saturation and 7% in triode.
The ``limit`` bench of step 2 will measure it. The remedy we expect to use is
a metal trim of about 200 times that resistance in MS's source path, below
the point where SNS is tapped, which tracks the bus metal over temperature.

Rules for the parts not built yet
---------------------------------

The second review of the plan (``doc/design_review.rst``, cases A to C) added
the rules below to the control half and the test mux. They were reviewed
twice, and the rules as written here take in the faults the second pass
found. They must be reviewed once more, as written here, before ``ols_ctrl``
is designed (row ``review:amendments`` in ``signoff/pending``).

Power-up and bias
~~~~~~~~~~~~~~~~~

While IBIAS is absent, GATE is pulled towards VIN only by a bias-free weak
pull-up that sources between about 30 nA and 0.1 uA at every corner. That is
enough against the leakage on GATE with M3 below about 140 um at L 0.15 um,
and it turns a held short off slowly when IBIAS is lost. During a VIN ramp
without bias GATE follows VIN mostly through MP's gate to n-well capacitance,
so MP's n-well must stay tied to VIN. The weak pull-up is switched off whenever
the bias is present, because its current through the amplifier's gm would
move the limit by 3 to 12%.

When the bias arrives, at power-up or after a dropout, the amplifier's output
and the strong PMOS hold stay off until a comparator shows GATE within a small
margin of VIN, so a switch that is still carrying current is never cut hard.
The strong hold then engages and stays on for at least 5 RF CF counted from
the moment M2's gate has come within a stated margin of its operating level
(sensed on a replica of M2's gate node), and only then may EN release GATE.
IBIAS must stay present for at least 25 us after EN falls; the ports table
and the datasheet will say so.

The ``powerup`` bench covers VIN, IBIAS and EN arriving in each order into the
hard short through 0 and 20 uH (held to the overshoot row), departing in each
order, and IBIAS dropouts of 5, 15 and 40 us into the held short and into
90 ohm through 20 uH (held to the turn-off undershoot row).

Turn-off
~~~~~~~~

EN low ramps IREF to zero over about 10 us. Once the sensed current is below
about 4 mA (VIN - SNS under 3 mV), GATE is released towards VIN by a current of
at most 1 uA at every corner, about 0.3 V/us into MP's gate, instead of being
switched. The strong hold engages only after that. The ``short`` bench also runs
with a 3-sigma amplifier offset of the sign that leaves current flowing, and a
turn-off bench runs a 90 ohm load through 20 uH.

Test mux
~~~~~~~~

The mux's REF channel is fed from a replica IREF/RREF leg (its own mirror
output and its own RREF string) that the amplifier does not use, so selecting
the channel with a discharged pad cannot pull the amplifier's REF. The mux
bench selects each channel with a discharged 10 pF pad while the limit holds a
hard short.
