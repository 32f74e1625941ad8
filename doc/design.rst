ols_limiter design notes
========================

``ols_limiter`` is a PMOS high-side switch between the always-on 1.8 V rail
(VIN) and a power-gated domain (VOUT), with a closed loop that limits the
switch current to 50 mA. It has two halves so the loop can be broken on one
wire for the Tian probe: ``ols_power`` holds the switch and everything that
carries or senses the load current, and ``ols_ctrl`` holds
the error amplifier, the Split & Filter mirror, the bias and the enable. The method follows Current Limiter Stability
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

RP is not one resistor. MP is cut into 50 segments of 8 fingers, and each
segment has its own pair of resistor units in its source (RP/50 each), so the
degeneration is a ballast per segment. The ratio is the same: every segment
carries IREF RREF/(RP 50), and MS with RS sits in a segment of its own (the
sense span below). The reason is the cost of simulating the extracted block
(Simulation cost, below).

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
     - 400 fingers of 10 um at L 0.15 um, in 50 spans of 8 fingers over 3 rows
     - switch, 50 source segments, drain VOUT, body VIN
   * - MS
     - pfet_01v8
     - 2 fingers of 10 um at L 0.15 um, at the centre of the sense span
     - sense copy, source SNS, drain VOUT
   * - MD
     - pfet_01v8
     - 6 fingers of 10 um at L 0.15 um beside MS, source and drain on VOUT
     - dummies of the sense span, gate on GATE
   * - RP
     - res_generic_po
     - 100 units, 2 in parallel in the source of each span
     - VIN to each segment
   * - RS
     - res_generic_po
     - 2 units in series, the two units of the sense span
     - VIN (Kelvin point) to SNS
   * - RREF
     - res_generic_po
     - 249 units in series
     - VIN (Kelvin point) to REF, carries IREF
   * - CREF
     - cap_mim_m3_1
     - 2 plates of 35.2 x 35.2 um, top plate on REF
     - holds REF on VIN at 10 MHz
   * - DCL
     - diode_pw2nd_05v5
     - 8 n+ fingers of 4 x 30 um in their own p-tap ring
     - clamps VOUT below VSS

The dummies add 60 um of gate to GATE (1.5% of MP's), which the loop model
must count in GATE's capacitance.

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

The switch array
~~~~~~~~~~~~~~~~

The array has 3 rows of 17 spans. A span is 8 fingers at a 0.56 um stripe
pitch, which is exactly one resistor unit pitch (4.48 um), with drain stripes
on the span boundaries and every source stripe shared by two fingers. Under
each span sit its two units, one above the other, bodies vertical. The bottom
head of each unit is on VIN and its top head feeds the span: a met2 link runs
from each top head (the lower unit's over the upper unit) into a met2 band
across the bottom of the row, which joins the span's 4 source stripes. No wire
joins the sources of two spans.

From the bottom, a row is: the lower unit, a 0.6 um gap, the upper unit, the
n-tap piece of each span, the poly gate bar, and the 10 um diffusion. The row
pitch is 25.7 um. Each row of fingers sits in an n-well of its own with its
tap pieces, so no p+ diffusion is more than about 11 um from a tap (Magic's
LU.3 allows 15 um). The units sit on the p-substrate between the wells.

The drains of a span join on a met2 piece across the middle of the row, and
one line of via2 blocks takes them up to a 3 um met3 VOUT band along the row.
The bands run out at both ends of the array into 8 um met3 spines, which run
down over the rings into the VOUT bus, with the clamp diode under the bus.
Each row's gate bar is poly alone, contacted only at its left end, where a
met2 spine joins the three bars and runs to the GATE pin. The bar is about
11 kohm end to end. In an RC ladder of the bar the gate of the mean finger
lags by 0.55 deg at 230 kHz (layout review), and no DC flows in GATE.

VIN comes down from a met5 plate over the array. Each row has a met4 rail
over its two rows of units, split in two at the Kelvin lane, and each half
rail reaches the plate through two via4 blocks near its ends. In each span the
bottom heads of both units and the tap piece join on met3 and reach the rail
through one via3 block. The plate runs on over the rings into the VIN bus,
where the VIN pin sits, and CREF's bottom plate joins the bus.

MP sits in an n-tap ring tied to VIN, inside a p-tap ring tied to VSS, both
contacted all the way round (licons at a 0.65 um pitch). The n-ring has an
n-well frame of its own, apart from the rows' wells, and is tied to the plate
at one corner. Extraction carries no substrate coupling, so a missing ring
would not show in any simulation. Our own check,
``python -m orglimitsizer.checks.guard_ring``, finds MP's p+ transistor
diffusion and requires both closed rings around it, each with contacts at
most 1.0 um apart along its centre line and an li loop over them. The fault
``guard_ring_removed`` drops the rings' tap diffusion in a copy, and the check
must fail on it. The check does not trace a ring to its supply, so a missing
n-ring tie would pass it (row ``case:ring_tie`` in ``signoff/pending``).

The sense span
~~~~~~~~~~~~~~

The centre span of the middle row holds MS and RS. Its stripes are all on
VOUT except the centre one, which is SNS, so MS is the finger pair on either
side of that stripe and has exactly the contacts and neighbours of two inner
MP fingers. The other six fingers of the span have source and drain on VOUT.
Its two units are RS in series: the lower unit's bottom head is the Kelvin
point, its top head joins the upper unit's bottom head on met1, and the upper
unit's top head feeds the SNS stripe. Per unit of conductance, MS has the
same finger width as a segment (4 fingers per unit), so the sense span is a
copy of an MP segment at 1/8 of its current.

A met4 lane runs from the Kelvin point up the sense span and on to RREF's top
(under the VIN bus on met2), so SNS and REF both hang from RS's own top head
and a drop in VIN does not reach their difference. SNS leaves on met4 over the
middle row's VOUT band, which shields it from the sources, to the left edge.
Its tap is a riser from RS's top head, and MS's current runs on from there
through a met2 meander to the SNS stripe (see the trim below).

Measured
~~~~~~~~

``ols_power`` is clean in the kit's DRC (KLayout deck and Magic's full rules),
matches its netlist in LVS with pins and device sizes (50 MP segments of
8 fingers, 100 RP units, MS, the dummies as one device, RS, RREF, CREF and
DCL), and passes the LEF check. Its area is 29,697 um2 (27,275 um2 for the
first layout), most of the growth in the 8 um VOUT spines. The on-resistance
below is the ``ron`` bench (10 mA from VIN to VOUT with GATE held at VSS) on
the netlist that ``signoff`` extracts with wire resistance, from the
sign-off run of ``make test`` on this release. The first layout gave 2.115
(tt) and 2.497 ohm (ss_hot).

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
     - 2.233
     - 2.177
     - 2.308
     - 2.517
     - 2.615
     - 1.965
     - 2.091

The hand calculation in ``tests/test_ron_hand.py`` gives 1.98 ohm at tt: the
channel of one finger from a single-device run (328.6 ohm, so 0.821 ohm for
400 fingers), RP from a single-resistor run of the body (61.1 ohm) with two
heads of 22 poly contacts at Magic's 152 ohm (0.759 ohm for 100 units), the
p+ contacts of MP's stripes at Magic's 585 ohm (0.196 ohm), and the VOUT
bands and spines (0.208 ohm). Extraction is 13% higher, mostly from the
spreading in the contact heads and stripes that the hand sum leaves out, and
from the VOUT bus, which it also leaves out. The test holds the two within a
factor of 1.3.
The metal is more than in the first layout, where met3 straps ran straight
from the array into the VOUT bus. The reviewer of this layout estimated about
2.95 ohm at ss_hot with Magic's high-corner contact and sheet values and the
metal at 125 C, which signoff's extraction does not use (row
``case:ron_high_corner``).

Wire resistance in this extraction depends on how cuts are drawn. Magic lumps
a merged cut array into one node and treats the metals above and below it as
one sheet, so a long overlap filled with one array extracts as a single metal.
Our via stacks and bus joints therefore use square blocks of at most 3 x 3
cuts, spaced wider than Magic merges them. Each MP finger also has a licon at
its middle, without which Magic gives a stripe about 177 ohm instead of about
24 ohm.

Two figures of this extraction are known to read away from the hand values.
CREF extracts at 5.22 pF against 5.00 pF from the model, because Magic counts
met4 over met3 across the whole plate. The clamp diode carries about 86 ohm of
well resistance per finger in the extraction with wire resistance, so its
forward drop at 50 mA reads about 1.35 V instead of 0.80 V; the diode only
matters once VOUT is already far below the turn-off undershoot limit.

Simulation cost
~~~~~~~~~~~~~~~

Every transient bench of the block runs on the netlist that ``signoff``
extracts with wire resistance. Signoff reduces Magic's resistor network to
the device terminals, and a net whose wires form a mesh between hundreds of
terminals reduces to dense blocks that ngspice then factorises at every
Newton step. The first ``ols_power`` did exactly that, and its 6 us reference
transient spent 82% of its time in factorisation. The layout above is drawn
so that every net is a tree or a short rail: the sources are 50 small
segments, VIN reaches each row through its own rail and meets the other rows
only on the met5 plate, GATE is three poly bars on one spine, and the drains
leave each row on one band.

Two things we read off the extracted netlists decided the floor plan. Magic
gives every finger's body a node on the n-tap straight above it in the same
well, and joins the taps of one well through the well's resistance, so with
one well, a ring and strips across it, all 400 bodies formed one mesh with
the ring and the strips. The rows now have wells of their own and the ring a
well frame of its own. Second, in the netlist that signoff writes each net's
capacitance sits on four of its nodes and the coupling between two nets joins
those nodes pairwise, so every small net touches four nodes of each large
net. Fewer small nets (50 segments instead of 100) and no SNS wire over the
sources made that coupling cheaper.

``make rcgroups`` groups the resistors of Magic's own network by the layout
region they lie in, and the simulated netlist by net
(``orglimitsizer.rcgroups``, reading the folder that ``signoff extract``
writes). The first layout is the main branch at e7e8c22.

.. list-table:: Magic's own network by region
   :header-rows: 1

   * - Region
     - First layout, resistors
     - First layout, nodes
     - This layout, resistors
     - This layout, nodes
   * - switch array (with the units in this layout)
     - 39,627
     - 23,929
     - 27,141
     - 17,306
   * - guard rings
     - 8,155
     - 5,217
     - 6,696
     - 4,112
   * - clamp diode
     - 7,676
     - 4,596
     - 7,313
     - 4,677
   * - RP/RS bank
     - 4,669
     - 3,152
     - none
     - none
   * - RREF
     - 387
     - 636
     - 387
     - 636
   * - buses, straps and pins of the top cell
     - 159
     - 6
     - 145
     - 7
   * - CREF
     - 5
     - 7
     - 5
     - 6
   * - total
     - 60,678
     - 37,543
     - 41,687
     - 26,744

.. list-table:: Simulated netlist by net
   :header-rows: 1

   * - Net
     - First layout, resistors
     - First layout, nodes
     - This layout, resistors
     - This layout, nodes
   * - VIN
     - 6,448
     - 386
     - 3,253
     - 651
   * - sources (one net sp, 50 segments here)
     - 4,244
     - 683
     - 20 per segment
     - 15 per segment
   * - GATE
     - 4,179
     - 574
     - 1,126
     - 509
   * - VOUT
     - 1,499
     - 511
     - 1,461
     - 523
   * - all nets
     - 16,803
     - 2,804
     - 7,258
     - 3,076

``make simcost`` runs the reference transient of the plan on the extracted
``ols_power`` (``benches/aid/simcost.sp``): an ideal amplifier drives GATE
from 300 (REF - SNS) through 100 kohm with 500 pF from GATE to VIN, IREF
ramps from 0 to 2 uA between 1 and 3 us, and VOUT is shorted by 0.1 ohm
through 20 uH with ``cdom``, at tt, with 20 ns steps. It is a design aid and
not a test. This machine's speed drifted by a factor of up to 2.5 within the
session, so we give each pair of figures from runs made one after the other.

.. list-table::
   :header-rows: 1

   * - Run (tt, 20 ns steps)
     - First layout
     - This layout
   * - 6 us, transient analysis, one run after the other at 22:01
     - 184.8 s (162.6 s factorisation)
     - 36.5 s (21.4 s factorisation)
   * - 6 us, transient analysis, at 20:58 and at 21:31 (attempt 4 below;
       run one after the other at 22:13, this layout took 40.9 s and
       attempt 4 43.9 s)
     - 129.8 s
     - 15.9 s
   * - 40 us, CPU in all
     - 876.5 s at 21:01
     - 114.5 s at 21:33 (attempt 4); 269.1 s at 22:06, beside another
       40 us run and a CI run
   * - fill-ins of the LU factors
     - 137,877
     - 59,898
   * - settled load current at 40 us
     - 48.08 mA
     - 48.82 mA

The targets were at most 10 s of transient analysis for the 6 us run and
80 CPU-s for the 40 us run. Neither is met, and both stand in
``signoff/pending`` with these figures. The attempts, each extracted and
timed the same way:

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - Fill-ins
     - Result
   * - 1
     - RP units under the rows, one unit per segment of 4 fingers, a met4
       VIN strap down every column, one n-well for the whole array with the
       ring and tap strips in it
     - not kept
     - 6 us run 202 s, worse than the first layout: the VIN strap of every
       column joined all rows, and the bodies meshed with the ring and strips
   * - 2
     - rows in wells of their own, the n-ring in a well frame of its own
     - not kept
     - 6 us run 35.9 s against 129.8 s for the first layout
   * - 3
     - VIN per row on met4 rails meeting on a met5 plate; gate bars
       contacted at one end only; both units of a span under the row
     - 74,133
     - fill-ins halved
   * - 4
     - two units per segment (50 segments), SNS moved over the VOUT band,
       VOUT bands 3 um
     - 60,458
     - 6 us run 15.9 s (21:31) and 40 us run 97 s of transient analysis;
       with 8 um VOUT spines and thinned ring cuts this is the layout above
   * - 5
     - n-tap pieces above the rows, fed by met4 teeth from the rails
     - 75,387
     - no gain, and the teeth cross the SNS line; dropped
   * - 6
     - four units per segment (26 segments)
     - about the same
     - no gain measured; dropped

What is left is mostly the 408 finger devices themselves: with every segment
merged into one node the 1 us form factorises about 2.4 times faster, and
ngspice loads the devices for about a quarter of the run. Fewer, wider
fingers would cut both, but MS would then be one finger of 20 um (N = 200) or
N would change, which is a change of the plan.

Known weakness of the sense copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MS's source path carries a met2 meander that copies the metal drop of the MP
segments. RS's top head rises on a 1 um met2 riser to the SNS tap (the landing
of the met4 SNS line), and from the riser's side the meander runs 8 times
across the sense span, 0.14 um wide at a 0.28 um pitch, and ends in a stub over
the via1 column of the SNS stripe. In the extraction it adds 17.2 ohm between
the tap and MS's fingers (41.2 ohm against 24.0 ohm without it), which is
4.2 mV at the 0.246 mA of MS. The tap is ahead of the meander, so the trim
does not change MS's current, only the source voltage that the segments
copy. The 0.25 mA in 0.14 um of met2 is 1.8 mA/um, under the kit's average
limit of 2.8 mA/um at 90 C. The geometry is in ``layout/switch.py``, and the
netlist has no device for it.

Without the trim the ideal-loop limit sat 2.1 to 2.8% low. We found the
missing drop in the operating point at tt with
``python -m orglimitsizer.sensecopy --corner tt --breakdown``
(``orglimitsizer.sensepath``). It reads every node voltage of the run, takes
the current of each unit from the wire currents at its terminals, and reads
the Kelvin point at the top end of RREF, where only IREF flows.

.. list-table:: Sense paths at tt, before and after the trim
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - MS current, 249.0 uA from the unit counts
     - 246.44 uA
     - 245.98 uA
   * - Kelvin point to the SNS tap, 170.31 ohm for two RREF units
     - 172.08 ohm
     - 172.40 ohm
   * - SNS tap to MS's fingers
     - 24.02 ohm
     - 41.24 ohm
   * - segment current over MS's, 4 from the fingers
     - 3.941 (3.938 to 3.949)
     - 4.046 (4.043 to 4.054)
   * - segments' sources above MS's
     - -1.51 mV
     - +1.48 mV
   * - Kelvin point to the segments' units
     - 8.04 mV (7.68 to 8.34)
     - 8.24 mV (7.88 to 8.55)

Two parts make up the shortfall before the trim:

- MS carried 1.0% less than the unit counts give, because the SNS tap sits
  1.8 ohm further from the Kelvin point than two RREF units (85.15 ohm each,
  61.1 ohm of body and 24.0 ohm of heads and contacts). Most of the
  difference is the Kelvin head, which reads 14.2 ohm from the lane's landing
  against 11.7 ohm for a head of RS's middle joint.
- The sources of the MP segments sat 1.51 mV below MS's, so each segment
  carried 1.5% less than 4 times MS. Referred to the segment's current, its
  path from the Kelvin point has 20.8 ohm beside the body (8.3 ohm to the
  units' VIN ends and 12.5 ohm from their top ends to the fingers), and MS's
  path has 18.5 ohm. The heads cancel in that comparison (MS has four at its
  current and a segment two per unit at twice it), so the 2.3 ohm (2.2 mV at
  0.97 mA) is metal. Most of it lies between the Kelvin point and the
  segments' heads, because the Kelvin lane lands on RS's head beyond the
  sense span's own via stack, while each segment's current passes its rail,
  via stacks and met3 joint. Of the 7.7 to 8.3 mV from the Kelvin point to a
  segment's units, the head itself accounts for 5.7 to 6.9 mV.

Drain metal matters little. In a copy of the extracted netlist with every
VOUT wire resistor divided by 10^4 the tt limit moves by 0.08 mA, and with
every wire resistor divided the same way it reads 50.05 mA, so the devices
alone copy exactly.

A trim after the tap must make up both parts, and the run count was set from
the ideal-loop limit. MS's source now sits 1.48 mV below the segments', so
MP carries 202.3 times MS, which cancels the 1.0% shortfall in MS's own
current. The trim is larger than those 3 mV (4.2 mV), because the segments'
own drops grow with the current it adds.

``make sensecopy`` gives the figures below (``orglimitsizer.sensecopy`` with
``benches/aid/sensecopy.sp``). It closes the loop around the extracted
``ols_power`` with an ideal amplifier of gain 10^4, sinks IREF = 2 uA from
REF, loads VOUT with ``rhard`` and ``cdom`` from the limits file, and finds the
operating point at each of its seven corners. The corrected limit removes the
amplifier's own offset, (GATE - VIN/2)/10^4, by scaling the load current from
VIN - SNS back to VIN - REF. Before is the run at d35c74d (the layout of
bbc4996), and after is the run at 0e8aed6, which a run at 960ad82 repeated to
the last digit.

.. list-table:: Ideal-loop limit into 0.1 ohm, corrected for the amplifier's offset
   :header-rows: 1

   * - Corner
     - Before (mA)
     - Error
     - After (mA)
     - Error
   * - tt
     - 48.809
     - -2.48%
     - 50.013
     - -0.07%
   * - tt_cold
     - 48.709
     - -2.68%
     - 50.040
     - -0.02%
   * - tt_hot
     - 48.934
     - -2.23%
     - 49.990
     - -0.12%
   * - ss_cold
     - 48.807
     - -2.48%
     - 50.115
     - +0.13%
   * - ss_hot
     - 49.004
     - -2.09%
     - 50.068
     - +0.04%
   * - ff_cold
     - 48.636
     - -2.82%
     - 49.930
     - -0.24%
   * - ff_hot
     - 48.887
     - -2.32%
     - 49.880
     - -0.34%

The spread over the corners fell from 0.37 to 0.24 mA. Each corner is one
ngspice process on one thread, at most four at once, and takes 5 to 7 s, of
which about 2 s is loading the netlist and 2 s the operating point. The deck
does not clip the amplifier, because a clipped source stalls Newton at
ss_cold and ngspice then falls back to gmin stepping for about a minute. It
also sets reltol to 1e-6, since the default lets the operating point stop up
to 1.8 mV short on nodes at VIN, and that moved the ff_cold limit by 0.1%.

Note that wire resistors carry no temperature coefficient in signoff's
extraction, so the corners above test the unit bodies and the devices, not
the trim's own drift. In silicon the meander and the drops it copies are all
back-end metal, so they should move together to first order, while a poly
trim would follow the units instead. The ``limit`` bench of step 2 will
measure the limit with the real amplifier. With the trim in place the
on-resistance reads 2.233 ohm at tt and 2.615 ohm at ss_hot (``signoff sim``
of ``ron`` at 0e8aed6), as before, and the area is unchanged.

The trim does not make the block dearer to simulate. Its extraction has
60,710 fill-ins against 60,162, and ``make simcost`` on the two netlists, run
one after the other on this machine, gave the figures below. The second run
of each pair was the faster one, which is this machine's drift and not the
layout.

.. list-table:: Reference transient of ``make simcost``, tt, 20 ns steps
   :header-rows: 1

   * - Run
     - Without the trim (bbc4996)
     - With the trim (0e8aed6)
   * - 6 us, transient analysis, without the trim first
     - 38.3 s
     - 33.1 s
   * - 6 us, transient analysis, with the trim first
     - 36.0 s
     - 40.0 s
   * - 40 us, CPU in all, without the trim first
     - 255.3 s
     - 243.2 s
   * - settled load current at 40 us
     - 48.82 mA
     - 50.00 mA

ols_ctrl layout
---------------

``ols_ctrl`` is drawn from the same device list that the netlist writer
prints (``orglimitsizer.ctrl.devices``), so a change of size, finger count or
device in the circuit reaches the layout without an edit to the generator. At
the time of writing the list holds 106 devices on 67 nets.

The cell is a column 43 um wide that stands beside ``ols_power`` and is no
taller than it (288 um), because the area of ``ols_limiter`` is the bounding
box of the two.

Floor plan
~~~~~~~~~~

From the bottom, the cell holds the pfet rows in one n-well, the nfet rows,
and then the two res_high_po chains (RF and RFR, 22 strips of 0.35 x 60 um
each) standing upright side by side with the MIM plates stacked over them in
one column (CF, CR, the two plates of CFR, then CBD). The rows are filled to
43 um, which leaves a strip beside the plates for their met4 drops.

A row is a p-tap (nfets) or n-tap (pfets) strip across the full width, then
the devices with their diffusions aligned and every gate bar on one line.
Devices are sorted by finger width, widest first, and each goes into the
first row with room, so a row is about as tall as its devices. A fet
continues the diffusion of the device before it where the stripe nets allow
it, so the series stacks (MWP1 to MWP12, MBU1 to MBU8) and fets that share a
source rail share their stripes. The nfet rows are stacked in the reverse
order, so the widest ones (the input pair and the Split & Filter mirror) sit
at the top, next to RF and CF and level with ``ols_power``'s GATE and SNS
pins.

Rows come in pairs that face each other across one channel: the lower row
has its gate bars on top, the upper row is mirrored. Where two rows of the
same kind stand back to back they share one tap strip, and only one of them
takes a stub from it, to avoid a loop on metal. A pfet row backing onto an
nfet row is held 0.6 um off it for the n-well.

Channels
~~~~~~~~

Every stripe, gate contact and tap takes a met2 stub into the channel its
row faces and drops onto its net's met3 track there. The chains' ends come
down into the top channel on met2, and the plates reach it on met4 drops
beside the column (the lowest plate's drops nearest the plates, so no arm
crosses another plate's drop). A net used on more than one track gets one
met4 trunk that joins them. Each net is therefore one trunk, straight tracks
and stubs, a tree on metal. The taps close loops on VIN and VSS only through
the wells.

Two stubs from opposite sides less than 0.44 um apart (stub width and met2
spacing) would touch, so the track of the stub from below must lie under the
track of the stub from above. Tracks are packed left edge first, level by
level, and a track waits until every track that must lie under it is placed.
When these constraints form a loop, or a net faces itself, the net takes a
second track in that channel for its stubs from above, and its trunk joins
the two. In the current cell 10 of the 140 tracks are such second tracks.
A track with a single via is drawn at least 0.7 um long for the met3 area
rule.

Trunks of nets whose channels do not overlap may share an x position.

Ports
~~~~~

All seven ports leave the cell on their tracks at the right edge. A port
used in several channels leaves from the one nearest the height of its pin
on ``ols_power`` (``EXIT_HEIGHTS`` in ``ols_ctrl.py``, measured from the
bottom edge that both cells share), so GATE leaves about 1 um above its pin
and SNS about 16 um above. REF and SNS leave next to each other from the
input pair.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
   * - VIN, VSS, EN, IBIAS, GATE, SNS, REF
     - met3, at the right edge

ols_limiter
~~~~~~~~~~~

``ols_ctrl`` is placed 11 um to the left of ``ols_power`` on the same bottom
edge. Each net that ``ols_power`` takes turns in a column of its own in the
gap, on the layer of the pin it reaches.

.. list-table::
   :header-rows: 1

   * - Net
     - Column
     - Layer
   * - GATE
     - 1.0 um from ``ols_ctrl``
     - met2
   * - VSS
     - 2.5 um
     - met2
   * - SNS
     - 4.0 um
     - met4
   * - REF
     - 5.5 um
     - met4
   * - VIN
     - 8.0 um
     - met5, into the VIN bus

GATE is nearest ``ols_ctrl`` so that its exit crosses no other column. SNS and
REF run side by side, and REF climbs about 154 um to its pin at the top of
``ols_power``. The generator refuses a placement in which two nets' wires in
the gap touch or come closer than their metal's spacing.

Measured
~~~~~~~~

Areas are the lvs figures of ``signoff run signoff/limiter.toml --only
drc,lvs,pex,lef``, where all three cells pass drc, lvs, pex and lef. The
extraction is ``signoff extract signoff/limiter.toml ols_limiter``, which
every bench of the whole block simulates, and its nodes are the distinct
node names on its resistor, capacitor and device lines.

.. list-table::
   :header-rows: 1

   * - Figure
     - Band of MIM plates (f26d0db)
     - Column
   * - ``ols_ctrl`` area
     - 17,483 um2
     - 11,954 um2
   * - ``ols_power`` area
     - 29,697 um2
     - 29,697 um2
   * - ``ols_limiter`` area
     - 75,227 um2
     - 45,393 um2
   * - ``ols_limiter`` extraction, resistors
     - 14,217
     - 13,491
   * - ``ols_limiter`` extraction, capacitors
     - 5,635
     - 6,370
   * - ``ols_limiter`` extraction, nodes
     - 4,227
     - 4,104

``ols_limiter`` is now under the 50,000 um2 of its stretch row, and
``ols_ctrl`` under the 12,000 um2 it was planned at. The column is 275
um tall, which leaves 13 um for devices that the circuit may still gain
before ``ols_limiter`` grows taller than ``ols_power``. The extraction has
about 700 fewer resistors, which we have not yet traced to a part of the
layout (those on the inner nets of ``ols_ctrl`` stay at about 455), and about
700 more capacitors, nearly all on the inner nets of ``ols_ctrl`` (2,661 to
3,404), whose wiring is now denser.

ols_ctrl
--------

``ols_ctrl`` holds the error amplifier with its Split & Filter mirror, the
bias lines from IBIAS, the IREF sink with its turn-off ramp, and the enable.
Its schematic is one device list (``orglimitsizer.ctrl``), sized from the
``[ctrl]`` table of ``design/limiter.params.toml``, whose values come from the
design-aid runs below and not yet from the sizer.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VIN, VSS
     - supply
     - always-on rail and ground
   * - EN
     - input
     - 1.8 V logic, high turns the switch on
   * - IBIAS
     - input
     - 2 uA into the pin; must stay present for 40 us after EN falls
   * - GATE
     - output
     - MP's gate
   * - SNS, REF
     - input
     - sense and reference nodes of ``ols_power``

Error amplifier
~~~~~~~~~~~~~~~

IBIAS flows into a cascoded nfet diode (MB0 under MB0C), and every current of
the amplifier is a copy of it. IREF is a copy of the same diode through the
same cascode (MIREF under MIREFC), so both drains sit at the same voltage and
IREF follows IBIAS within 0.1% at every corner. Without the cascode, the
1.1 V difference between the two drains made IREF 5% high at tt and 7% at
ff_cold.

The amplifier is a folded cascode with an nfet input pair (MINR on REF, MINS
on SNS, W/L 4/1, two fingers each) on a 1.25 uA tail. Pfet sources of about
3.9 uA fold the pair's drains at about 0.18 V under VIN, pfet cascodes carry
the currents down, and nfet cascodes (MCN1, MCN3) sit on the bottom mirror so
that M1 and M3 see the same drain voltage. The REF side feeds the mirror's
diode and the SNS side drives GATE, through a transmission gate (MSWN, MSWP)
that the enable opens and closes.

The mirror is the Split & Filter split: M1 one unit, M2 six units whose gate
follows M1's through RF (22 strips of res_high_po, 0.35 x 60 um) with CF (one
40 x 26 um MIM plate, about 2 pF) to VSS, and M3 seven units. The unit is 4/1 um, so M1
works in weak inversion and gm1 RF stays above 10.

``make ampgain`` runs ``benches/aid/ampgain.sp`` on the schematic of
``ols_ctrl`` at every corner, with REF 35 mV under VIN and GATE unloaded. The
gain is taken over GATE's swing at the limit (0.5 V to 0.35 V under VIN), and
the offset is the input difference that puts GATE at 1.0 V. The figures below
are from that run at the commit that added ``make turnoff`` (RF from one
strip of the kit's model times 22).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Offset (mV)
     - gm1 (uS)
     - gm1 RF
     - Supply (uA)
   * - tt
     - 57.3
     - 0.51
     - 10.7
     - 14.2
     - 19.9
   * - tt_cold
     - 57.0
     - 0.48
     - 12.3
     - 16.0
     - 19.9
   * - tt_hot
     - 54.5
     - 0.77
     - 8.5
     - 12.1
     - 20.0
   * - ss_cold
     - 56.4
     - 0.51
     - 12.1
     - 15.2
     - 19.1
   * - ss_hot
     - 53.1
     - 0.82
     - 8.4
     - 11.6
     - 19.7
   * - ff_cold
     - 57.4
     - 0.47
     - 12.5
     - 16.8
     - 20.3
   * - ff_hot
     - 55.4
     - 0.75
     - 8.6
     - 12.6
     - 20.2

gm2 is 51 to 75 uS, far above 2/RF (1.4 uS). The tail is 1.25 uA, the fold
sources 3.9 to 4.0 uA each and the mirror 3.2 to 3.4 uA. These runs use the
kit's process sections alone, so the resistor corners of ss and ff (high and
low) are not applied to RF; at ff_hot with RF 15% low, gm1 RF is 10.7.

At the sense voltage of 29 to 35 mV each millivolt of offset is about 3% of
the limit. The systematic offset at GATE 1.0 V is 0.5 to 0.8 mV (1.5 to
2.8%), and over GATE's swing of about 0.9 V the finite gain of 53 dB at
worst adds up to 1 mV either side of the mid swing (3%). Together that is up
to about 6%, a little over the 5% the plan gives the amplifier, and the
``limit`` bench measures what is left on the extracted block.

Enable, start-up and turn-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The enable follows finding 8 of the third review and the detectors of the
review of the control half (``doc/design_review.rst``). Four signals decide
who drives GATE. ``rdy`` means the bias is present and the Split & Filter
mirror has settled. ``conn`` closes the transmission gate from the
amplifier, ``rel`` turns on the release current, and ``hold`` the strong
pull-up. All logic is static CMOS from VIN with gates of L 0.5 um, so it
draws no standing current and leaks little at 125 C.

.. list-table::
   :header-rows: 1

   * - State
     - Drives GATE
   * - no bias
     - weak pull-up only
   * - bias present, mirror settling
     - weak pull-up, and the hold if EN is low and MP has stopped conducting
   * - ``rdy`` and EN high
     - amplifier
   * - ``rdy``, EN low, IREF still ramping down
     - amplifier
   * - ``rdy``, EN low, ramp ended, armed
     - release current (about 250 nA) and weak pull-up, then the hold once
       MP has stopped conducting or the hold timer has run out
   * - ``rdy``, EN low, ramp ended, not armed
     - weak pull-up, then the hold once MP has stopped conducting

The weak pull-up is a stack of 12 pfets of 0.42 x 16 um with their gates on
``conn``, so it is off only while the amplifier drives GATE and needs no
bias. In single-device runs a stack of eight pfets of 0.42 x 8 um gave 94
to 290 nA at 0.9 V over the corners, so by length the 12 of 16 um give about
30 to 100 nA.

The bias-present signal is a copy of the IBIAS diode against a bias-free
pull-up stack. The mirror-settled signal comes from a replica:
a copy of the mirror's current into a diode of the same density (MR1) feeds
RFR (equal to RF) and CFR (twice CF), and a detector device trips once that
node is within about n Vt ln 2 of the diode's level, at about 5 RF CF after
the bias arrives. CFR is discharged while the bias is absent, so every
arrival waits the full time.

EN high closes the transmission gate once ``rdy`` is set. With no load the
input pair sees the whole reference voltage, and its sink current over MP's
gate capacitance is the soft start, about 0.11 to 0.25 V/us on the schematic.
EN low squeezes IREF to zero through its cascode: the cascode's gate leaves
its bias line (MPR, MNR, a line of its own so the main bias never moves) and
is discharged by a small sink into the ramp capacitor CR (40 x 26 um). A cascoded
replica of IREF (MDD, MDDC) against 5% of its current marks the end of the
ramp. The amplifier then lets go of GATE, the release current raises it, and
a 10 um finger of MP (MRM), whose drain a common-gate nfet holds near VSS,
tells when MP has stopped conducting (under about 0.2 mA), so the hold can
engage without cutting current. A timer started with the release (a small
current from the PMOS bias line into a plate of 40 x 20 um) engages the hold
where MP leaks past the replica's threshold. It must outlast the release's
travel of GATE from VSS: with a plate of 10 x 10 um it ran out about 3.3 us
after the release, and when EN fell on 90 ohm through 20 uH (20 mA, GATE near
VSS, so the loop never took the current during the ramp) the hold cut the
switch from 19.5 mA with GATE still at 0.62 V, and VOUT fell to -0.77 V at tt
and -0.84 V at ff_cold on the schematic (``turnoff_load`` bench, Switching
into a short, below). Eight times the plate makes the wait eight times
longer, about 26 us at tt; the release then takes GATE from 0.42 V to off in
about 12 us, the current falls at 3.3 to 6.2 mA/us, and the same case reads
-0.031 V at worst (tt_cold; at ff_hot MP's own leakage of 0.66 mA keeps VOUT
at +0.05 V) on the schematic. A stack of four sources into two 10 x 10 um
plates gave the same times, but its extra row moved GATE's exit from
``ols_ctrl`` 15 um from its pin on ``ols_power``.

The release is armed only if the amplifier drove GATE with EN high since the
bias last settled. The memory is a 5 x 5 um plate set through a long pfet
and cleared through a long nfet whenever ``rdy`` drops, read by an inverter.
We do not use a latch there, because in a transient with steps of 50 ns
ngspice flipped a cross-coupled latch to its other state at a logic edge
(seen in ``make turnoff`` at tt_cold, and not with 5 ns steps). Without the
memory, EN falling inside an IBIAS dropout would start the release from the
full limit.

On the schematic netlists, with the hard short through 20 uH and no
amplifier offset, ``make turnoff`` (the design-aid deck
``benches/aid/turnoff.sp``) gave at the commit that added it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled limit (mA)
     - Lowest VOUT (V)
     - Release after EN falls (us)
     - Hold after EN falls (us)
   * - tt
     - 50.78
     - -0.14
     - 19.7
     - 22.8
   * - tt_cold
     - 50.52
     - -0.20
     - 14.8
     - 16.9
   * - tt_hot
     - 51.40
     - -0.08
     - 27.8
     - 33.0
   * - ss_cold
     - 48.88
     - -0.20
     - 12.8
     - 14.8
   * - ss_hot
     - 50.88
     - -0.07
     - 33.2
     - 38.1
   * - ff_cold
     - 51.27
     - -0.18
     - 13.3
     - 15.7
   * - ff_hot
     - 52.05
     - -0.11
     - 23.6
     - 28.5 (timer)

The peak current at enable equalled the settled limit at every corner. The
release comes up to 33 us and the hold up to 38 us after EN falls, so IBIAS
must be kept for 40 us, not the 25 us of the plan (row
``review:ibias_after_en``). At ff_hot MP still leaks about 0.7 mA with GATE
at VIN, so the replica never reads it as off, and the hold comes from the
timer, about 5 us after the release, when 1.2 mA still flowed. With the
timer eight times longer (``turnoff_load``, Switching into a short, below),
the same target at b7da7f1 reads the table's figures at the other six
corners within 0.01 V and 0.4 us, and at ff_hot no hold within its 50 us
after EN falls; a longer run of the ``short`` deck there put the
release at 21 us and the hold at 54 us after EN falls, with GATE at VIN from
the release on.

The same target also runs ``benches/aid/dropout.sp``: the limit holds the
hard short, IBIAS drops for 5 us, and EN falls 2 us into the dropout. The
armed memory is cleared, so no corner starts the release. The weak pull-up
turns MP off, VOUT stays above -0.10 V, and the hold engages 19 to 74 us
after EN falls, except at ff_hot, where MP's leakage keeps the replica on and
the weak pull-up alone holds GATE at VIN. The ``short`` and
``turnoff_load`` benches hold the turn-off on the extracted block, and
``powerup`` the dropouts (Power-up and bias dropout, below). EN falling
inside a dropout is run only by this design aid.

The whole block
---------------

The figures below are the ``limit``, ``iq`` and ``ron`` runs of the sign-off
in ``.ci/run`` on a clean clone at commit 90b56ae (two cores), on the netlist
that ``signoff`` extracts from ``ols_limiter`` with wire resistance. The limit
is the ``limit`` bench's operating point, solved from the schematic's limit
state at the corner (Simulation cost, below); the current is drawn from VIN
with IBIAS fed from VIN, and ``ron`` is VIN to VOUT at 10 mA with EN high.
The sign-off runs at 36c32fa and 688d2fa, whose operating points fell into
gmin stepping from the old partial nodesets, agreed with these within
0.05 mA, except tt into 0.1 ohm (50.59 mA).

.. list-table::
   :header-rows: 1

   * - Corner
     - Limit, 0.1 ohm (mA)
     - Limit, 25 ohm (mA)
     - iq (uA)
     - ioff (uA)
     - ron (ohm)
   * - tt
     - 50.63
     - 50.41
     - 20.00
     - 17.64
     - 2.281
   * - tt_cold
     - 50.42
     - 50.17
     - 20.04
     - 17.30
     - 2.221
   * - tt_hot
     - 51.02
     - 50.80
     - 20.01
     - 17.49
     - 2.363
   * - ss_cold
     - 49.99
     - 49.63
     - 19.72
     - 16.96
     - 2.613
   * - ss_hot
     - 50.65
     - 50.36
     - 19.76
     - 17.12
     - 2.715
   * - ff_cold
     - 50.91
     - 50.60
     - 20.36
     - 17.77
     - 1.985
   * - ff_hot
     - 51.47
     - 51.16
     - 20.26
     - 18.15
     - 2.122

The sign-off run of ``.ci/run`` at b7da7f1, after the tap strips of
``ols_ctrl`` and the hold timer changed (Switching into a short, below), read
the same iq, ioff and ron to the digits shown and every limit 0.03 to
0.05 mA lower (tt into 0.1 ohm 50.60 mA).

The limit spans 49.63 to 51.47 mA, 3.7% of 50 mA end to end and within
+2.9% and -0.7% of it, against our target of 8% and the specification's 15%.
The 25 ohm overload, which lands with the switch in triode, reads 0.2 to
0.4 mA below the hard short. With IBIAS absent the block draws under 0.2 uA.
The on-resistance is up to 0.10 ohm higher (ss_hot) than that of
``ols_power`` with its gate at VSS, because the amplifier's output, through the NMOS cascode
and the transmission gate, holds GATE a few hundred millivolts above VSS.

Mismatch is the weak point. The 40 samples of the stretch row at tt read
36.5 to 62.9 mA, a sigma of 14.5% of their 51.52 mA mean (run at 90b56ae).
At b7da7f1 the samples came out otherwise (we did not trace why a layout
change of ``ols_ctrl`` moved the draws): 39 of them read 31.2 to 64.2 mA
(17.5% about 50.56 mA), and
sample 10 fell through to ngspice's transient fallback and printed 1.29 mA,
which the row's 23.7% counts (row ``case:optran_fallback``). ``make offset``
gives the amplifier an input offset of 14.98 mV sigma over 40 of the kit's
mismatch seeds (mean 2.40 mV). Most of it comes
from the bottom mirror, whose devices work in weak inversion at 3.3 uA
against a tail of 1.25 uA, so its threshold mismatch reaches the input
multiplied by about five, and from the fold sources. Wider mirror units and
longer fold sources cut it to about 1.5 mV, but then gm1 falls and RF must
grow to about 50 strips, so that sizing is left to the doublet sweep (row
``case:amp_offset``).

Switching into a short
~~~~~~~~~~~~~~~~~~~~~~

Three benches of the sign-off switch the extracted ``ols_limiter``, and
``powerup`` (Power-up and bias dropout, below) a fourth on the extracted
halves. They cover findings 1 and 3
of the first review, cases A and B of the second and finding 8 of the third
round (``doc/design_review.rst``).

* ``short``: from the EN-low state with the bias present, EN rises at 0.5 us
  into ``rhard`` through each ``lsc`` of the locked rows, and falls at
  30.5 us; the run ends at 85 us. It prints ``ipeak_ma`` (up to EN falling),
  ``isettle_ma`` (the last 2 us before EN falls) and ``overshoot_pct`` only
  if that current moved less than 1% over the 4 us before, and
  ``vout_min_v`` (after EN falls) only if the switch is off at the end, GATE
  within 50 mV of VIN and the current under 2 mA (MP leaks 0.73 mA at ff_hot
  with its gate at VIN). The windows come from the schematic: the current
  comes within 1% of the limit 17 to 22 us after EN rises, and the switch is
  off 16 to 23 us after EN falls at tt and ss_cold and 41 us after at ss_hot.
* ``turnoff_load``: the switch carries 90 ohm through 20 uH fully on (about
  20 mA, under the limit) and EN falls at 1 us; the run ends at 80 us. At
  ss_hot, 55 us after EN fell, GATE was still 0.21 V under VIN, so the window
  is 79 us. It also prints what the hand check needs (below).
* ``turnoff_offset``: the ``short`` sequence through 20 uH on the two
  extracted halves, with 44.9 mV in the SNS wire between them, three times
  the sigma of the amplifier's input offset over 40 of the kit's mismatch
  seeds at tt (``make offset``: mean 2.40 mV, sigma 14.98 mV), of the sign
  that leaves current flowing once IREF has ramped to zero.

All three integrate with gear at steps of at most 200 ns. On the schematic,
against trapezoidal steps of at most 10 ns, gear read the same peak and
settled current within 0.02 mA and the lowest VOUT within 0.7% at 5 and
20 uH at tt, ss_cold and ff_hot; trapezoidal steps follow the undamped
ringing of 0.2 uH with ``cdom`` at a few microvolts and took 2.7 times the
iterations, and at steps of at most 500 ns they read -0.30 V against -0.18 V
at ss_cold and 20 uH. Gear at 500 ns read the short within 0.5% too, but
saved only 9 to 14% of the iterations, and in ``make powerup`` it read
-0.80 V at tt_cold for the turn-off after a 5 us dropout, which with 200 ns
stays above the -0.36 V of the bias loss before it. Every measure carries
a name of its own and only ``echo`` prints a figure, because signoff reads
every "name = value" line of the log, a measure's own included: an early
``turnoff_load`` whose measure was called ``vout_min_v`` had its ss_hot value
read although the deck found the switch still on.

.. list-table:: short on the extracted ols_limiter, sign-off run of .ci/run at b7da7f1: overshoot (%) and lowest VOUT after EN falls (V) at each lsc (uH)
   :header-rows: 1

   * - Corner
     - 0 uH
     - 0.2 uH
     - 1 uH
     - 5 uH
     - 20 uH
   * - tt
     - 0.004, 0.000
     - 0.004, -0.015
     - 0.004, -0.021
     - 0.004, -0.035
     - 0.002, -0.096
   * - tt_cold
     - 0.003, 0.000
     - 0.003, -0.014
     - 0.002, -0.019
     - 0.002, -0.044
     - 0.001, -0.145
   * - tt_hot
     - 0.011, 0.000
     - 0.011, -0.015
     - 0.011, -0.022
     - 0.010, -0.032
     - 0.006, -0.063
   * - ss_cold
     - 0.064, 0.000
     - 0.067, -0.011
     - 0.063, -0.017
     - 0.067, -0.042
     - 0.062, -0.130
   * - ss_hot
     - 0.021, 0.000
     - 0.021, -0.013
     - 0.021, -0.021
     - 0.020, -0.035
     - 0.014, -0.052
   * - ff_cold
     - 0.001, 0.000
     - 0.001, -0.014
     - 0.001, -0.019
     - 0.001, -0.043
     - 0.000, -0.139
   * - ff_hot
     - 0.008, 0.000
     - 0.008, -0.014
     - 0.007, -0.020
     - 0.007, -0.026
     - 0.003, -0.079

The worst switch-on, the greatest ``overshoot_pct`` of that run, is drawn in
``short_worst.png`` (``make shortplot``, ``orglimitsizer.shortplot``, from
the waveform that the bench writes into its run folder):

.. image:: short_worst.png

No case overshoots: the soft start brings the current up to the limit from
below in 17 to 22 us, and the peak is the settled value within 0.07%
(ss_cold, 5 uH). The lowest VOUT after EN falls grows with ``lsc`` and is
worst at 20 uH, -0.145 V at tt_cold, where the ramped turn-off's slope
across 20 uH and the ringing of what is left with ``cdom`` meet. The falling
edge of EN kicks GATE down by some 20 mV, and the current rises for about a
microsecond by 2 to 10% of the limit (9.5% at tt_cold into 0.1 ohm directly,
read from the waveforms of that run); no row covers this, since the
overshoot row is taken while the switch turns on.

The hold timer was found by ``turnoff_load``. With the current under the
loop's reach, the ramp of IREF ends before the amplifier has raised GATE far
from VSS, and the release starts at about 0.4 V. The timer of the first
``ols_ctrl`` (10 x 10 um) then engaged the hold 3.3 us later, with 19.5 mA
still flowing and GATE at 0.62 V, and VOUT fell to -0.77 V (tt) and -0.84 V
(ff_cold) on the schematic. The plate of 40 x 20 um makes the wait about
26 us at tt, long enough for the release to turn MP off first (Enable,
start-up and turn-off, above).

.. list-table:: Turn-off benches, sign-off run of .ci/run at b7da7f1: lowest VOUT (V)
   :header-rows: 1

   * - Corner
     - turnoff_load
     - turnoff_offset
   * - tt
     - -0.012
     - -0.355 (103.5 mA held)
   * - tt_cold
     - -0.008
     - -0.466 (105.6 mA held)
   * - tt_hot
     - -0.003
     - -0.240 (100.5 mA held)
   * - ss_cold
     - -0.010
     - -0.454 (97.9 mA held)
   * - ss_hot
     - -0.017
     - -0.223 (94.9 mA held)
   * - ff_cold
     - -0.012
     - -0.470 (111.5 mA held)
   * - ff_hot
     - 0.053
     - none: not off at the end (106.0 mA held)

Hand check (``tests/test_turnoff_hand.py``, run by ``make handcheck`` after
the sign-off): at tt the lowest VOUT of ``turnoff_load`` must lie within 0.7
to 1.3 times R i + L di/dt, with the load current and its slope read where
VOUT is lowest, and its size within 0.4 to 1.0 times I sqrt(L/cdom), with I
the inductor current when the hold engages; the 90 ohm damps that ringing
(zeta 0.1) and the hold takes a few hundred ns to cut it. On the schematic at
tt it read -28.4 mV against -24.2 mV and 46.7 mV, and on the extracted block
in the sign-off run at b7da7f1 -11.7 mV against -10.1 mV and 19.7 mV (4.6 uA
and -0.53 mA/us where VOUT is lowest, 0.044 mA when the hold engaged).

``turnoff_offset`` fails its row, as the second review's case B expected for
a large offset. The offset is larger than the 39 mV sense voltage at the
limit, so the limit itself is about twice the nominal (103.5 mA at tt on the
extracted halves, 124 mA on the schematic), and with IREF ramped to zero the
loop still sees a current to hold. We did not look further into its
waveforms. The cause is the amplifier's offset (row ``case:amp_offset``),
and its mirror sizing is left to the doublet sweep.

Power-up and bias dropout
~~~~~~~~~~~~~~~~~~~~~~~~~

The ``powerup`` bench (``benches/powerup.sp``) holds the enable rules of
finding 8 of the third review: VIN, IBIAS and EN arriving and leaving in
every order, the bias dropping out under a held short and under a load, and
an overload landing after a dropout. It instances the two extracted halves
side by side, ``ols_power`` with wire resistance and ``ols_ctrl`` with
capacitance only (``parasitics = "c"`` on ``ols_ctrl`` in
``signoff/limiter.toml``), as ``turnoff_offset`` does. Each ngspice run
simulates one case, picked by the parameter ``case``, which the rows' ``at``
set in the sign-off and ``make powerup`` sets for the long form.

.. list-table:: Cases of the powerup bench
   :header-rows: 1

   * - Case
     - What happens
     - Starts from
     - Window (us)
   * - 1 to 6
     - VIN, IBIAS and EN arrive 15 us apart in each of the six orders into
       ``rhard`` directly, and leave 15 us apart in the same order from
       110 us; VIN ramps over 10 us
     - zero
     - 200
   * - 7 to 12
     - the same through 20 uH, leaving in orders 4 to 6 and 1 to 3
     - zero
     - 200
   * - 13 to 15
     - VIN from 1 to 11 us, IBIAS at 12 us, EN at 13 us into ``rhard``
       through 20 uH; IBIAS out for 5, 15 and 40 us from 75 us; EN falls
       60 us after IBIAS is back
     - zero
     - 200 to 235
   * - 16 to 18
     - the same into 90 ohm through 20 uH
     - zero
     - 200 to 235
   * - 19
     - the same into 180 ohm with a 5 us dropout; a 25 ohm overload lands
       10 us after IBIAS is back, and EN falls 55 us after that
     - zero
     - 205
   * - 20
     - EN rises at 0.5 us, VIN ramps from 1 to 11 us and IBIAS arrives at
       12 us, into ``rhard`` through 20 uH
     - zero
     - 70
   * - 21
     - IBIAS out from 0.5 to 5.5 us while the limit holds ``rhard`` through
       20 uH
     - the limit holding the short
     - 60.6
   * - 22
     - IBIAS out from 0.5 to 5.5 us with 180 ohm fully on; the 25 ohm
       overload lands at 15.6 us
     - fully on into 180 ohm
     - 65.6

Cases 1 to 19 are the long form, which ``make powerup`` runs at every corner.
Cases 20 to 22 are the short form of the sign-off (finding 11 of the fourth
review), one case for each kind of row: an arrival through 20 uH, a dropout
into the held short and the overload after a dropout. Case 20 brings EN up
first, because that order asks the most of the enable: VIN ramps with EN
high and no bias, so only the weak pull-up drives GATE, and when the bias
arrives the amplifier is connected whatever GATE is doing. Case 21 is case
13 and case 22 is case 19, each started from the state they reach before
the dropout. The short form runs at tt, ss_cold and ff_hot, chosen by
mechanism (finding 12 of the fourth review): ss_cold has the deepest
departures and the slowest start, and ff_hot has MP's leakage at VIN and the
hold from the timer.

Each case decides what it prints. A figure that was not decided is not
printed, so its row fails rather than reading a half-finished event.

* An arrival (cases 1 to 12 and 20) is held at the limit if the current over
  the 2 us before the first departure (in case 20, before the end of the
  run) lies in the band of 42.5 to 57.5 mA and differs by less than 1% from
  its mean over the 2 us ending 4 us earlier. Only then is ``overshoot_pct``
  printed, the peak from the first arrival on over that current.
* A dropout (cases 13 to 18 and 21) must leave the switch regulating at the
  limit by the same test, or for 90 ohm carrying 93 to 100% of VIN/90 ohm,
  55 us after IBIAS is back. The long cases must also have held their load
  by that test before IBIAS left.
* The overload (cases 19 and 22) prints ``ilim_ma``, the current 50 us after
  the 25 ohm landed, if it is settled by the same test, and the case must
  find it in the band.
* The long cases end with EN low and must then be off: VIN gone, or GATE
  within 50 mV of VIN with under 2 mA flowing, as in ``short``.
* ``vout_min_v`` is the lowest VOUT from the first departure or the dropout
  to the end of the run, printed only if the case ended as it should.
* ``end_ok`` is 1 if every check of the case held and 0 otherwise. This is
  the "regulating or off at the end" measure of finding 8.

The windows come from the schematic. The amplifier reconnects 15 to 29 us
after the bias returns (case 21 on the halves, ff_hot the soonest and
ss_cold the latest). 40 us after the return, where the deck of 1642ab1
checked, the current at ss_cold still moved 6.6% in 4 us on the schematic,
and 55 us is enough at the three corners of the short form on both
netlists. After the overload lands the loop brings the current down from
its fully-on value, and at ff_hot it still moved 2.3% in 4 us after 40 us,
so the limit is read after 50 us. The long dropouts start at 75 us and not 60 us, because at ss_cold
the arrival was still moving by 1.5% in 4 us at 60 us. The arrival cases
start from zero with ``uic``, because from the nodesets Newton went into gmin
stepping at VIN = 0.

The sign-off holds the short form to four rows of the project, each on the
cases that print its figure:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Cases
   * - ``powerup_overshoot``
     - ``powerup.overshoot_pct``
     - at most 35%
     - 20
   * - ``powerup_undershoot``
     - ``powerup.vout_min_v``
     - at least -0.3 V
     - 21
   * - ``powerup_limit``
     - ``powerup.ilim_ma``
     - 42.5 to 57.5 mA
     - 22
   * - ``powerup_end``
     - ``powerup.end_ok``
     - at least 1
     - 20, 21, 22

The bounds are those of the locked overshoot, turn-off undershoot and limit
rows. ``tests/test_powerup_deck.py`` runs the deck's parameters and control
section in ngspice on stand-in waveforms, with cases just inside and outside
every bound, earliest arrivals and first departures in each order, and
missing waveforms.

Saved starting points
^^^^^^^^^^^^^^^^^^^^^

Cases 21 and 22 start from the operating point of the halves in their state
(the limit into 0.1 ohm, state 3 of ``benches/nodesets_halves.inc``, and
fully on, state 0), which ngspice solves at the start of the transient from
the schematic's nodesets at the corner. To show that this is the state the
long form reaches, we ran cases 13 and 19 from the decks that ``signoff
sim`` wrote for cases 21 and 22 just before f9990cb (the same circuit and
the same cases 21 and 22; the long cases then dropped IBIAS at 60 us), with
the case changed and the run stopped at 59.9 us, and compared every node
voltage and branch current with the saved point (``python -m
orglimitsizer.powerup start``).

* At tt and ff_hot every one of the 3,241 values agreed within 0.5 mV, and
  the branch currents within 10 uA, except 11 to 14 inner nodes of stacks
  that are off: the weak pull-up's 11 (``mwp_*``, up to 2.16 V against
  1.80 V at tt, charged above VIN while VIN ramped), and at tt three inner
  nodes of logic gates' series stacks (``ghld_p2``, ``grel_p2``, ``gx_n``).
  GATE agreed within 0.03 mV and the load current within 0.02%. When the
  weak pull-up turns on at the dropout, the extra charge of its stack is
  some tens of fC against more than 3 pF on GATE, a few mV.
* At ss_cold the long case had not settled at 59.9 us: 48.85 mA against the
  saved 49.91 mA, with IREF's cascode gate ``vc`` 0.10 V under its final
  value. At -40 C the bias line charges the ramp capacitor CR slowly, so the
  limit creeps up for longer than the window. Case 21 itself reads 49.18 mA
  55 us after the bias returns at ss_cold for the same reason. The long
  form's dropouts now start at 75 us, where the arrival has settled by the
  1% test but not to the final value, so at ss_cold the short form starts
  1.4% higher in current than the long form (49.91 against 49.24 mA).
  Both read the same lowest VOUT (Results, below).

Results
^^^^^^^

The short form on the extracted halves, ``signoff sim signoff/limiter.toml
powerup --corner tt,ss_cold,ff_hot`` at f9990cb:

.. list-table:: Short form, extracted halves, f9990cb
   :header-rows: 1

   * - Corner
     - Case 20: overshoot (%), held (mA)
     - Case 21: lowest VOUT (V), 55 us after IBIAS is back (mA)
     - Case 22: peak before the loop acts, limit (mA)
     - ``end_ok``
   * - tt
     - 0.0001, 50.51
     - -0.343, 50.51
     - 73.8, 50.35
     - 1, 1, 1
   * - ss_cold
     - 0.018, 49.20
     - -0.343, 49.18
     - 65.2, 48.98
     - 1, 1, 1
   * - ff_hot
     - 0.00002, 51.40
     - -0.308, 51.40
     - 81.9, 51.19
     - 1, 1, 1

Every case ends as it should, no arrival overshoots, and the limit after the
overload is in the band, but case 21 misses the undershoot bound at all three
corners (row ``limiter:spec:powerup_undershoot``). The same three cases on
the schematic netlists read -0.389, -0.394 and -0.347 V there.

The long form on the extracted halves, ``make powerup`` at f9990cb (tt
alone, then the other six corners in one run), gave these figures. Every one
of the 133 cases ended as it should (``end_ok`` 1), and no arrival
overshot.

.. list-table:: Long form, extracted halves, make powerup at f9990cb: lowest VOUT (V) unless named
   :header-rows: 1

   * - Corner
     - Arrivals: greatest overshoot (%)
     - Departures, 0 uH
     - Departures, 20 uH (case)
     - IBIAS out, held short (13 to 15)
     - IBIAS out, 90 ohm (16 to 18)
     - Overload (19): peak, limit (mA)
   * - tt
     - 0.000
     - -0.000
     - -0.784 (11)
     - -0.344
     - -0.015
     - 73.8, 50.35
   * - tt_cold
     - 0.000
     - -0.000
     - -0.855 (11)
     - -0.314
     - -0.009
     - 73.9, 50.14
   * - tt_hot
     - 0.000
     - -0.000
     - -0.653 (10)
     - -0.361
     - -0.010
     - 73.6, 50.85
   * - ss_cold
     - 0.014
     - -0.000
     - -0.900 (11)
     - -0.343
     - -0.014
     - 65.1, 48.97
   * - ss_hot
     - 0.000
     - -0.000
     - -0.681 (10)
     - -0.390
     - -0.020
     - 65.4, 50.54
   * - ff_cold
     - 0.000
     - -0.000
     - -0.752 (11)
     - -0.281
     - -0.008
     - 82.2, 50.55
   * - ff_hot
     - 0.000
     - -0.000
     - -0.603 (10)
     - -0.313
     - 0.061
     - 81.9, 51.19

The long cases 13 and 19 agree with the short form's 21 and 22: -0.344,
-0.343 and -0.313 V against -0.343, -0.343 and -0.308 V, and 50.35, 48.97
and 51.19 mA against 50.35, 48.98 and 51.19 mA at tt, ss_cold and ff_hot.
On the schematic netlists the same target (``make powerup
POWERUP_NETLIST=schematic``, f9990cb) read the dropouts into the held short
0.01 to 0.06 V deeper (-0.293 V at ff_cold to -0.448 V at ss_hot), and the
departures through 20 uH at -0.560 to -0.822 V, shallower than on the halves
except at ff_cold, with the same verdicts of ``end_ok``.

Three things miss, each a row of ``signoff/pending``:

* IBIAS leaving while the limit holds the short (cases 7, 12, 13 to 15 and
  21) drives VOUT to -0.308 V (ff_hot) to -0.390 V (ss_hot) on the extracted
  halves, at every corner but ff_cold (-0.281 V), and inside the ramped
  turn-off (case 9) to -0.316 to -0.398 V at tt, tt_hot, ss_hot and ff_hot
  (row ``case:powerup_ibias_loss``).
  We looked into this on the schematic of b7da7f1 (case 13 at tt): within
  0.1 us of the bias step the amplifier's output rises and pulls GATE up
  through the transmission gate, which the bias-present detector opens only
  0.3 to 0.4 us later (GATE from 0.924 to 0.986 V in 0.3 us, the current
  from 50.7 to 46.7 mA). The Split & Filter mirror does it. CF holds M2's
  gate, so M2 keeps its 6/7 of the mirror's current while the fold current
  falls with the tail, M1 alone gives way, and its gate collapses with M3's
  (M3 from 3.3 to 0.03 uA within 0.1 us) while the PMOS cascode still feeds
  1.8 uA into the output. Holding REF (an RC of about 15 us on IREF's gate)
  changed nothing, and a bias-present pull-up four or eight times stronger
  opened the gate sooner and gave -0.25 V at tt but still -0.35 to -0.40 V
  at ss_cold and ss_hot, so neither was kept.
* VIN leaving first while the short carries the limit (cases 10 and 11)
  drives VOUT to -0.602 V (ff_hot) to -0.900 V (ss_cold), where the clamp
  DCL takes the inductor current, and inside the ramped turn-off (case 8) to
  -0.462 V at tt_hot and -0.628 V at ss_hot (row ``case:powerup_vin_first``).
  Without a supply the switch cannot carry the current down.
* The 25 ohm overload after a dropout (cases 19 and 22) lands while the
  amplifier still waits for the Split & Filter replica, so the switch
  carries its fully-on current of 65.1 to 82.2 mA until the loop acts, 22 to
  25 us after landing in the short form. 50 us after landing the current is
  in the band, 48.97 to 51.19 mA (row ``case:powerup_overload_reconnect``).

The extracted halves also show what the schematic does not. When IBIAS
arrives with EN already high, ``rdy`` and with it ``conn`` go high for about
0.15 us at the bias step, before the replica has settled, and the
amplifier's output, still at the bottom, pulls GATE down through the
transmission gate (our own run of case 20 at tt with steps of at most 20 ns,
from the deck of f9990cb). In case 20 GATE falls by 0.39 V at tt, 0.48 V at
ss_cold and 0.32 V at ff_hot within 2 us of the bias step, against 0.07 to
0.10 V on the schematic, and only the weak pull-up raises it again. Until
the amplifier connects some 20 us later the switch carries what that GATE
gives, with no loop: 12 mA at tt and 51 mA at ff_hot. The long cases 2, 5
and 11, where IBIAS also comes last with EN high, show the same at every
corner: GATE falls by 0.33 to 0.58 V, and the switch carries up to 26 mA at
tt_hot and 46 mA at ff_hot. The current stays under the held limit, so no
row fails, but the enable's rule that the mirror is never connected before
it has settled is broken (row ``case:powerup_bias_arrival``). We did not
trace which capacitance of ``ols_ctrl`` lifts ``rdy``.

Two ``signoff sim`` runs of the same layout (f9990cb and the tree before
it, same ``ols_power`` and ``ols_ctrl``) extracted netlists whose node names
differ, and case 21 at ff_hot read -0.3108 V in one and -0.3085 V in the
other; tt and ss_cold agreed to the digits shown. So a change of a few mV in
these figures between sign-off runs is not a change of the design.

Cost
^^^^

CPU time of each run of the short form, as ``signoff sim`` wrote it at
f9990cb and run again with ngspice under ``/usr/bin/time``, two at a time,
next to one ``short`` run at tt through 20 uH on the halves, with the rest
of the machine busy (load average 6 to 7 on eight cores):

.. list-table:: CPU time per run (s), f9990cb
   :header-rows: 1

   * - Corner
     - Case 20 (70 us)
     - Case 21 (60.6 us)
     - Case 22 (65.6 us)
   * - tt
     - 54.1
     - 31.7
     - 35.3
   * - ss_cold
     - 56.1
     - 20.9
     - 24.1
   * - ff_hot
     - 48.6
     - 20.0
     - 22.0

The nine runs take 312.7 CPU-s, 5.2 CPU-minutes. The ``short`` run on the
halves took 53.3 CPU-s beside them and 56.0 CPU-s alone after them, so the
short form costs about 5.7 of those runs. At the issue's machine speed, where
the same ``short`` run took 145 s, that is about 830 CPU-s, 13.8
CPU-minutes, within the 15 CPU-minutes of the budget table. The case 21 and
22 runs at ss_cold and ff_hot read the netlist twice (``reset`` for the
nodesets at the corner's temperature) and are still the cheapest. ``signoff
sim`` of the nine runs with its extraction took 6.1 CPU-minutes in all.

The long form took 19 minutes on two cores at tt (36.6 CPU-minutes with
its extraction) and 167 minutes for the other six corners (331.5
CPU-minutes), so about 6.1 CPU-hours in all, on the same busy machine. By
the wall time of each run, two at a time, the corners took 2,230 s (tt),
2,278 s (tt_cold), 4,233 s (tt_hot), 3,103 s (ss_cold), 3,364 s (ss_hot),
2,655 s (ff_cold) and 4,276 s (ff_hot). At tt a case took 71 to 81 s
directly into the short and 88 to 180 s through 20 uH or with a dropout.
At tt_hot and ff_hot cases 3, 4, 6, 7, 9 and 12 took 222 to 754 s (case 6
at tt_hot the longest); we did not look into where those runs spent their
time. The schematic long form took 6.2 minutes on two cores for all seven
corners.

Simulation cost
~~~~~~~~~~~~~~~

The extracted ``ols_limiter`` holds 14,371 resistors, 7,044 capacitors and
1,024 devices on 7,159 equations (one ``signoff sim`` extraction at c92f22c,
read by ngspice 45). ``signoff`` runs ngspice in HSPICE compatibility: every
run log reads "Compatibility modes selected: hs a". Three things we found on
this netlist decide how the DC benches are written.

* **Starting points.** From ngspice's own start, or from the 35 hand-picked
  nodesets that the benches carried until c92f22c, Newton's method did not
  converge on the extracted block, and gmin or source stepping took from
  minutes to beyond the 30-minute time-out: the CI run at c92f22c lost the
  ``limit`` run at tt_cold into 0.1 ohm and the ``iq`` run at ff_cold that
  way, took 7,101 s and failed. The same happened on the schematic, where
  Newton converged in 7 iterations only from a complete set of nodesets taken
  from the schematic's own solution at the same corner. ``make nodesets``
  (``orglimitsizer.nodesets``) now solves the schematic ``ols_limiter`` in
  five states (fully on into 100 ohm, disabled, without IBIAS, and at the
  limit into 0.1 and 25 ohm), for ss at 1.62 V, tt at 1.8 V and ff at
  1.98 V, each at -40, 27 and 125 C, and writes one ``.nodeset`` card per net
  of ``ols_ctrl`` into ``benches/nodesets.inc``. Each bench sets the state,
  ``vdd`` picks the process, and the bench reads ngspice's temperature into
  the parameter ``tcorner`` (``alterparam`` and ``reset``, skipped at 27 C).
  Nodesets from 27 C alone still fell into gmin stepping at most cold and hot
  corners of the schematic: the 27 C value of any one of the bias nodes
  ``b0``, ``nc`` and ``m1``, each off by at most 52 mV at -40 C, was enough
  to send Newton there.
* **No sweeps.** Under HSPICE compatibility a ``dc`` sweep of the load from
  the fully-on state into the limit fell into gmin stepping at every point
  past the bend into the limit, even in 0.5 ohm steps, while the same sweep
  without compatibility converged at every point. An operating point from
  GATE near VSS (GATE and the amplifier's output at 0.1 V, every other net
  at the limit state) fell into gmin or source stepping in 10 of the 14
  schematic cases. The ``limit`` bench therefore starts from the schematic's limit
  state at the corner, not from the fully-on state that the issue asked for
  (row ``case:limit_fully_on_start``).
* **Solver.** KLU (``.options klu``) takes about 15 ms per Newton iteration
  on this netlist against about 0.3 s, but on the extracted ``ols_power`` alone with
  GATE held at 0.8 V it failed Newton, gmin and source stepping, where ngspice's
  default sparse solver converged in 7 iterations, and a KLU run of the whole
  block read 50.80 mA at tt_cold against 50.42 mA with the default. The
  benches keep the default solver.

One risk stays open. When Newton, gmin and source stepping all fail, ngspice
45 falls back to a transient from zero with the sources at full value
("Transient op started", 10 us by default) and reports success. A forced
1 ns such run on the extracted block gave 42.94 mA, which is not a settled
limit, and whether 10 us settles the block's enable sequence is not shown; a
bench would print the result as a figure. No bench detects
that fallback yet (row ``case:optran_fallback``).

With the nodesets, every DC bench of the seven corners converged directly on
the extracted block (our own runs of each bench on the deck header and the
extracted netlist that ``signoff sim`` wrote, with HSPICE compatibility,
eight at a time on this machine): ``limit`` in 10 to
16 s, ``iq`` with its three operating points in 27 to 38 s and ``ron`` in 10
to 18 s, against 85 to 1,471 s for ``limit`` in the sign-off run at 688d2fa.
The figures agreed with that run within 0.05 mA (ngspice's default relative
tolerance), except tt into 0.1 ohm, 50.63 against 50.59 mA.

The sign-off stage of ``.ci/run`` at 90b56ae, run on a clean clone with
``taskset`` holding it to two of this machine's cores, took 2,625 s (spec
2,364 s, faults 258 s, pex 101 s, drc 65 s, lvs 50 s, lef 10 s), and the
whole ``.ci/run`` 2,716 s. The table gives the wall time of each ngspice run
from its deck to the last line of its log, with two runs sharing the two
cores, so about the CPU time of each.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - limit, 0.1 ohm (s)
     - 16
     - 14
     - 12
     - 11
     - 13
     - 13
     - 15
   * - limit, 25 ohm (s)
     - 15
     - 14
     - 12
     - 11
     - 13
     - 13
     - 13
   * - iq, three operating points (s)
     - 33
     - 35
     - 32
     - 29
     - 38
     - 31
     - 29
   * - ron (s)
     - 16
     - 14
     - 14
     - 14
     - 14
     - 13
     - 14
   * - startup, 14 us (s)
     - 303
     - 191
     - 192
     - 182
     - 146
     - 145
     - 138

The 40 mismatch samples of ``limit`` at tt took 2,668 s in all: 31 converged
directly in 12 to 20 s, and 9 fell into gmin stepping from the nominal
nodesets and took 124 to 388 s each, the largest share of the run. The
faults stage took 258 s for both faults; ``sense_width_doubled`` rebuilt the
views and ran the 14 ``limit`` runs, which read 29.87 to 30.77 mA, all 14
outside the band.
Row ``simcost:limiter_benches`` stays open until every bench fits the same
60 minutes.

Where the transient cost comes from, for the next issue (design-aid runs at
tt on the netlist that ``signoff sim`` extracted at c92f22c, with HSPICE
compatibility, not sign-off runs). Of its 7,044 capacitors, 6,224 couple two
nets other than VSS, with a median of 52 aF, and nearly every pair of
``ols_ctrl``'s nets is coupled by exactly four of them. In
``build/gds/ols_ctrl.gds`` at cd27ab0, 1,605 overlaps of met3 with met4 and
1,236 of met2 with met3 touch no via (a KLayout region count of the merged
layers), that is, crossings of one net's trunk or stub with another net's
track; which of them give which capacitor has not been traced. Dropping them from the netlist cut
the fill-ins from 126,358 to 76,812 and the first 3 us of the start-up
transient from 108 s to 41 s of transient analysis (dropping only those under
1 fF: 90,616 fill-ins, 50 s). A draft of the ``short`` bench, EN rising into
0.1 ohm through 20 uH and falling after 39 us, 90 us in all, took 2,059 s of
transient analysis as extracted (2,304 time points, 1,722 s of
factorisation) and 819 s without the coupling capacitors (2,349 time points,
556 s of factorisation). Both read 50.58 mA with no overshoot; the lowest
VOUT after the turn-off, without an amplifier offset, read -0.095 V as
extracted and -0.112 V without the coupling capacitors, so they are not
negligible there. At that cost the ``short`` bench alone, five inductances
at seven corners, would take hours on two cores, so this issue started with
``ols_ctrl``'s layout and with windows sized to the events.

What this issue changed in the layout, and what is left (design-aid runs of
the first 3 us of the start-up transient at tt on the netlists that
``signoff`` extracted, with HSPICE compatibility, two runs at a time, not
sign-off runs). Magic's network of ``ols_ctrl`` held 1,238 loops of VSS, all
in the three p-tap strips of the nfet rows, which were contacted all along on
tap, li and met1 (a ladder), and signoff's reduction left VSS as cliques of up
to 39 nodes: 5,339 resistors on 356 nodes. The row strips now have a licon
every 3 um or less and met1 only at their stub (``taps.draw_strip``), and
VSS of ``ols_ctrl`` reduces to 878 resistors on 268 nodes (the whole block
from 14,377 to 9,770). The factorisation per Newton iteration fell only from
about 0.15 to 0.135 s, because ``ols_ctrl``'s coupling now dominates: with
the coupling capacitors between nets other than VSS dropped it is 0.024 s,
with only those of ``ols_power``'s nets dropped 0.083 s, with only those
touching ``ols_ctrl``'s nets dropped 0.074 s, with the larger half kept
0.110 s, and with each net's coupling on one node instead of signoff's four
0.052 s. Of the 1,053 pairs of routed ``ols_ctrl`` nets that cross or run
beside each other in the router's plan, 1,014 are a met4 trunk over another
net's met3 track (stubs over tracks 519, neighbouring tracks 168, trunks side
by side 52, with overlaps); 469 pairs meet nowhere else. So the next lever is
the placement of ``ols_ctrl``: nets that stay in one channel need no trunk.

With gear steps of at most 200 ns, the ``short`` deck with an earlier window
of 72 us took 2,667 (0.2 uH) and 2,870 (20 uH) Newton iterations at tt on the
extracted block, 483 and 506 s with two runs at a time (our own runs before
the hold timer changed); the sign-off's run times are in the table below.

.. list-table:: Wall time of each ngspice run, sign-off run of .ci/run at b7da7f1 (eight cores, runs sharing them)
   :header-rows: 1

   * - Bench
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - short, 0 / 0.2 / 1 / 5 / 20 uH (s)
     - 514 / 729 / 633 / 716 / 736
     - 417 / 564 / 536 / 360 / 370
     - 220 / 214 / 277 / 270 / 265
     - 218 / 358 / 393 / 373 / 411
     - 179 / 220 / 259 / 298 / 261
     - 252 / 294 / 298 / 264 / 395
     - 170 / 179 / 196 / 165 / 176
   * - turnoff_load (s)
     - 372
     - 180
     - 140
     - 248
     - 140
     - 193
     - 176
   * - turnoff_offset (s)
     - 472
     - 418
     - 250
     - 448
     - 243
     - 313
     - 201
   * - startup (s)
     - 195
     - 131
     - 113
     - 105
     - 108
     - 117
     - 97
   * - limit, 0.1 / 25 ohm (s)
     - 23 / 24
     - 17 / 36
     - 22 / 23
     - 22 / 26
     - 22 / 25
     - 24 / 14
     - 18 / 20
   * - iq (s)
     - 23
     - 25
     - 23
     - 22
     - 29
     - 23
     - 21
   * - ron (s)
     - 10
     - 10
     - 8
     - 11
     - 9
     - 10
     - 11

The ngspice runs of that sign-off add up to 19,760 run-seconds: ``short``
12,178, ``limit`` with its 40 mismatch samples 2,684 (sample 10 alone 1,234),
``turnoff_offset`` 2,346, ``turnoff_load`` 1,449, ``startup`` 867, ``iq`` 166
and ``ron`` 69. Eight runs shared eight cores, so these are close to CPU
seconds, and on two cores the spec stage alone would take about 2.7 hours,
not the 60 minutes of the budget (row ``simcost:limiter_benches``).


Rules for the test mux
----------------------

The mux's REF channel is fed from a replica IREF/RREF leg (its own mirror
output and its own RREF string) that the amplifier does not use, so selecting
the channel with a discharged pad cannot pull the amplifier's REF. The mux
bench selects each channel with a discharged 10 pF pad while the limit holds a
hard short.
