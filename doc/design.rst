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

RP is not one resistor. MP is cut into 50 segments of 4 fingers, and each
segment has its own pair of resistor units in its source (RP/50 each), so the
degeneration is a ballast per segment. The ratio is the same: every segment
carries IREF RREF/(RP 50), and MS with RS sits in a column of its own (the
sense column below). The reason is the cost of simulating the extracted block
(Simulation cost, below).

RP, RS and RREF are drawn from one resistor unit, so every ratio is a ratio of
whole units. With P units in parallel for RP, S in series for RS and K in
series for RREF, N = P S and the limit is

    I_lim = IREF K P (1 + 1/N) = 2 uA x 249 x 100 x 1.005 = 50.05 mA

whatever the unit's resistance at a corner. The unit's own heads and contacts
are part of every unit, so they cancel as well. MS must be at least one whole
finger, so with P = 100 and S = 2 a finger is MP's width over 200, 20 um.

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
     - 200 fingers of 20 um at L 0.15 um, in 50 spans of 4 fingers over 2 rows
       of 13 columns
     - switch, 50 source segments, drain VOUT, body VIN
   * - MS
     - pfet_01v8
     - 1 finger of 20 um at L 0.15 um, beside the SNS stripe of the sense
       column
     - sense copy, source SNS, drain VOUT
   * - MO
     - pfet_01v8
     - 1 finger of 20 um at L 0.15 um on the other side of the SNS stripe
     - held off with its gate on VIN, source SNS, drain VOUT
   * - MD
     - pfet_01v8
     - 6 fingers of 20 um at L 0.15 um, source and drain on VOUT
     - dummies of the sense column, gate on GATE
   * - RP
     - res_generic_po
     - 100 units, 2 in parallel in the source of each span
     - VIN to each segment
   * - RS
     - res_generic_po
     - 2 units in series, under the sense column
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

The dummies add 120 um of gate to GATE (3% of MP's), which the loop model
must count in GATE's capacitance. MO's gate is on VIN, so it adds nothing to
GATE.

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

The array has 2 rows of 13 columns (``layout/switch.py``). A column is
8 fingers of 20 um at a 0.56 um stripe pitch, which is exactly one resistor
unit pitch (4.48 um), with drain stripes on even positions, so the column
boundaries are drains, and every source stripe shared by two fingers. The
fingers of a column form two spans of four. Two units stacked under the
column feed its left span, and two stacked over it feed its right span, so a
column is two segments.

The two units of a side stand end to end. Their VIN heads are at the outer
ends, one next to the row and one furthest from it, and their span heads meet
in the middle, where one met1 pad joins them. A met2 strap runs from that
joint over the inner unit into a short met2 band just off the diffusion, and
the span's two source stripes run out on met1 over the gate bar to meet it.
No wire joins the sources of two spans.

A row from the bottom is: two units, the space for an n-tap piece, the poly
gate bar, the 20 um diffusion, the space where the off finger's gate is
contacted, the space for an n-tap piece, and two units. The row pitch is
50.8 um. Each row of fingers sits in an n-well of its own with its tap pieces.
A tap piece is 0.7 um long, at the left end of its column, and the pieces
alternate between the two sides of a row from column to column. No p+
diffusion is then more than about 11.5 um from a tap contact (Magic's LU.3
allows 15 um), where taps on one side only would leave the far end of a
20 um finger about 21 um away. The units sit on the p-substrate between the
wells.

The drains of a column join on a met2 piece that covers the diffusion from
1.6 um above its bottom edge to 0.3 um below its top, with a via1 column down
every drain stripe, and one line of via2 blocks takes them up to an 18 um
met3 VOUT band over the row. The bands run out at both ends of the array into
8 um met3 spines, which run down over the rings into the VOUT bus, with the
clamp diode under the bus.

Each row's gate bar is poly alone, contacted only at its left end, where a
met2 spine joins the two bars and runs to the GATE pin. A bar is about
9.5 kohm end to end and carries 104 fingers, where a bar of the previous array
carried 136 fingers of half the width through 11 kohm, so by the same RC
ladder estimate the gate of the mean finger lags by about 0.7 deg at 230 kHz
(0.55 deg before). A 20 um finger's own poly is about 6.4 kohm, small beside
the bar, and no DC flows in GATE.

VIN comes down from a met5 plate over the array. Each row has a met4 rail
over the units on each side, and the rails of the upper row are split in two
at the Kelvin lane. Each rail or half rail reaches the plate through two via4
blocks near its ends. On each side of a column the two VIN heads and the tap
piece, where there is one, join on met3 and reach the rail through one via3
block. The plate runs on over the rings into the VIN bus, where the VIN pin
sits, and CREF's bottom plate joins the bus.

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

The sense column
~~~~~~~~~~~~~~~~

The centre column of the upper row holds MS and RS, with RS in the unit slots
under it, next to the middle of the array, and no units over it. Its stripes
are all on VOUT except the centre one, which is SNS. MS is the finger to the
left of that stripe. The finger to its right is MO, whose poly stops short of
the gate bar and is contacted over the row, where li ties it to the tap piece,
so it is off and the SNS stripe serves MS alone. MS thus has the stripes,
neighbours and continuous diffusion of an inner MP finger. The other six
fingers of the column have source and drain on VOUT.

RS is the column's two units in series: the outer head of the outer unit is
the Kelvin point, the joint in the middle carries RS's midpoint, and the inner
head feeds MS. Per unit of conductance MS has the same finger width as a
segment (2 fingers per unit), so the sense column is a copy of a segment at a
quarter of its current.

A met4 lane runs from the Kelvin point up the sense column and on to RREF's
top (under the VIN bus on met2), so SNS and REF both hang from RS's own head
and a drop in VIN does not reach their difference. SNS leaves on met4 over
the upper row's VOUT band, which shields it from the sources, to the left
edge, and runs down the edge to its pin, which is placed at the height where
``ols_ctrl``'s SNS exit faces it (``EXIT_HEIGHTS`` in ``ols_ctrl.py``), as is
the GATE pin. The SNS tap is a riser from RS's inner head, and MS's current
runs on from there through a met2 meander to the SNS stripe's band (see the
trim below).

The SNS stripe is fed from one end and serves one finger, where every MP
source stripe is fed from one end and serves two, so MS's own stripe drops
half as much per finger as an MP stripe. The trim makes up for that among the
other drops it copies.

Measured
~~~~~~~~

``signoff run signoff/limiter.toml --only drc,lvs,pex,lef -j 2`` at e6a8748
passes for all three cells: ``ols_power`` is clean in the kit's DRC (KLayout
deck and Magic's full rules), matches its netlist in LVS with pins and device
sizes (50 MP segments of 4 fingers, 100 RP units, MS, MO, the dummies as one
device, RS, RREF, CREF and DCL), and passes the LEF check. The same command
gave these areas, and ``signoff extract`` the device lines of the extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous array (d823f07)
     - This array (e6a8748)
   * - ``ols_power`` area
     - 29,697 um2 (103.0 x 288.4 um)
     - 26,871 um2 (85.8 x 313.2 um)
   * - ``ols_limiter`` area
     - 46,887 um2
     - 45,542 um2
   * - MOS fingers in the extracted ``ols_power``
     - 408
     - 208
   * - device lines in the extracted ``ols_power``
     - 805
     - 605

The on-resistance below is the ``ron`` bench (10 mA from VIN to VOUT of the
enabled ``ols_limiter``) from ``signoff sim signoff/limiter.toml ron --corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot``, on a checkout of each
commit.

.. list-table:: On-resistance of the whole block (ohm), at most 3
   :header-rows: 1

   * - Corner
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - previous array (d823f07)
     - 2.2815
     - 2.2207
     - 2.3630
     - 2.6135
     - 2.7148
     - 1.9855
     - 2.1215
   * - this array (e6a8748)
     - 2.2714
     - 2.2110
     - 2.3525
     - 2.6038
     - 2.7032
     - 1.9761
     - 2.1118

Every corner reads about 0.01 ohm lower. The 20 um source stripes, each fed
from one end, cost more than the 10 um ones did, and the 18 um VOUT bands
gain it back. A first draft with each span fed from both ends read 2.662 ohm
at ss_hot, but it was dearer to simulate (attempt 1 below).

The hand calculation in ``tests/test_ron_hand.py`` gives 1.96 ohm at tt: the
channel of one 20 um finger from a single-device run (164.4 ohm, so 0.822 ohm
for 200 fingers), RP from a single-resistor run of the body (61.1 ohm) with
two heads of 22 poly contacts at Magic's 152 ohm (0.759 ohm for 100 units),
the p+ contacts of MP's stripes at Magic's 585 ohm (0.192 ohm), and the VOUT
bands and spines (0.190 ohm). The extraction reads 16% higher (2.271 ohm),
mostly from the stripes and the contact heads, which the hand sum leaves out,
and from the VOUT bus, which it also leaves out. The test holds the two within
a factor of 1.3. We ran its calculation against the ``ron`` figure above, not
against a sign-off run. The review's estimate of about 2.95 ohm at ss_hot with
Magic's high-corner contact and sheet values was made for an earlier array and
has not been redone (row ``case:ron_high_corner``).

Wire resistance in this extraction depends on how cuts are drawn. Magic lumps
a merged cut array into one node and treats the metals above and below it as
one sheet, so a long overlap filled with one array extracts as a single metal.
Our via stacks and bus joints therefore use square blocks of at most 3 x 3
cuts, spaced wider than Magic merges them.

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
the device terminals, and a net whose wires form a mesh between many
terminals reduces to dense blocks that ngspice then factorises at every
Newton step. Signoff also hangs each net's capacitance on four of its nodes
and joins those nodes pairwise for every coupling between two nets, so every
segment is tied to four nodes each of VIN, VOUT and GATE. The array is drawn
so that each net is a tree or a short rail: the sources are 50 small segments
that touch no other segment, VIN reaches each side of a row through its own
rail and meets the other rails only on the met5 plate, GATE is two poly bars
on one spine, and the drains leave each row on one band.

What we read off the extracted netlists decided the details. A span's band
lying over the diffusion coupled to the other span's source stripes beside it
(0.1 fF in Magic's extraction), and each such coupling ties two segments
together in the matrix, so the bands lie off the diffusion. Magic hangs every
finger's body on the row's n-well and ties the tap pieces together through
it, and with tap strips contacted all along both sides of a row that ladder
reduced to one dense block per row, so the tap pieces are short, contacted
once and placed on alternate sides. The two units of a side meet at one
joint, so a segment's network has few nodes (9 resistors on 8 or 9 nodes, 6
of them device terminals, against 18 to 20 on 14 or 15, 10 of them
terminals, before).

``make rcgroups`` groups the resistors of Magic's own network by the layout
region they lie in, and the simulated netlist by net
(``orglimitsizer.rcgroups``, reading the folder that ``signoff extract``
writes). Magic's own network grew with the longer contact columns of the
20 um stripes, while the netlist that is simulated halved.

.. list-table:: Magic's own network by region (resistors on nodes)
   :header-rows: 1

   * - Region
     - Previous array (d823f07)
     - This array (e6a8748)
   * - switch array
     - 26,829 on 16,996
     - 41,969 on 25,172
   * - guard rings
     - 6,696 on 4,112
     - 6,940 on 4,262
   * - clamp diode
     - 7,313 on 4,677
     - 7,313 on 4,677
   * - units of the array
     - 312 on 310
     - 301 on 298
   * - RREF and its units
     - 387 on 636
     - 387 on 636
   * - buses, straps and pins, CREF
     - 150 on 13
     - 151 on 14
   * - total
     - 41,687 on 26,744
     - 57,061 on 35,059

.. list-table:: Simulated netlist by net (wire resistors on nodes)
   :header-rows: 1

   * - Net
     - Previous array (d823f07)
     - This array (e6a8748)
   * - VIN
     - 3,253 on 651
     - 647 on 352
   * - VOUT
     - 1,461 on 523
     - 1,649 on 291
   * - GATE
     - 1,126 on 509
     - 580 on 258
   * - each of the 50 segments
     - 18 to 20 on 14 or 15
     - 9 on 8 or 9
   * - all nets
     - 7,255 on 3,075
     - 3,757 on 1,991
   * - capacitors
     - 2,603
     - 2,866

``make simcost`` runs the reference transient of the plan on the extracted
``ols_power`` (``benches/aid/simcost.sp``): an ideal amplifier drives GATE
from 300 (REF - SNS) through 100 kohm with 500 pF from GATE to VIN, IREF
ramps from 0 to 2 uA between 1 and 3 us, and VOUT is shorted by 0.1 ohm
through 20 uH with ``cdom``, at tt, with 20 ns steps. It is a design aid and
not a test. This machine's speed drifts by a factor of up to 2.5 within hours,
so each figure below comes from runs made one after the other in one session
(``python -m orglimitsizer.simcost`` on the extraction of each commit, one
ngspice thread, the machine shared with other work), in the order given.

.. list-table:: Reference transient of ``make simcost``, tt, 20 ns steps
   :header-rows: 1

   * - Run, in order
     - Previous array (d823f07)
     - This array (e6a8748)
   * - 6 us, CPU in all (transient analysis, factorisation)
     - 17.6 s (11.8 s, 6.8 s), then 14.5 s (9.3 s, 5.2 s)
     - 10.8 s (5.7 s, 3.5 s), then 10.8 s (5.9 s, 3.5 s)
   * - 40 us, CPU in all (transient analysis)
     - 75.4 s (70.6 s), then 75.1 s (68.2 s)
     - 41.4 s (36.3 s), then 39.9 s (36.0 s)
   * - equations and fill-ins of the LU factors
     - 5,130 and 59,685
     - 3,046 and 35,733
   * - settled load current at 40 us
     - 50.00 mA
     - 50.14 mA

The figure that counts for the sign-off is one ``short`` run at tt through
20 uH (85 us) on the two halves side by side, ``ols_power`` extracted with
wire resistance and ``ols_ctrl`` with capacitance only. We ran ``signoff sim``
on such a configuration for each commit and then ran the deck and netlist it
wrote again with ngspice alone, one run at a time, in the order given. The
CPU time is user time of the ngspice process.

.. list-table:: One ``short`` run at tt through 20 uH on the two halves
   :header-rows: 1

   * - Figure
     - Previous array (d823f07)
     - This array (e6a8748)
   * - CPU, first session (order: previous, this, this, previous)
     - 49.4 s and 50.6 s
     - 29.3 s and 30.0 s
   * - CPU, second session 13 minutes later (same order)
     - 52.1 s and 42.1 s
     - 24.1 s and 26.1 s
   * - equations and fill-ins
     - 6,131 and 60,918
     - 4,047 and 36,252
   * - settled limit, lowest VOUT after EN falls
     - 50.510 mA, -0.0963 V
     - 50.666 mA, -0.0966 V

Over the four runs of each, the new array takes 0.56 of the time of the
previous one (27.4 s against 48.6 s on average), and 24.1 to 30.0 s in these
sessions. The attempts, each extracted and timed the same way; where two
variants were run at once on the two cores, both figures are given.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - ``short`` on the halves, CPU
   * - 1
     - 2 rows of 13 columns of 20 um fingers, each span fed from both ends by
       one unit under it and one over it, bands over the diffusion, 13 um VOUT
       bands
     - 46.9 s, against 45.3 s for d823f07 ten minutes earlier; no gain, because
       each span's link crossed the other span's unit head and the bands
       coupled to the other span's stripes
   * - 2
     - each span fed from one side by both units there, met1 stripes 0.40 um,
       bands moved off the diffusion
     - 42.8 s
   * - 3
     - the two units of a side end to end with their span heads joined
     - 51.6 s against 66.0 s for d823f07, run at once
   * - 4
     - tap strips contacted at their ends only
     - 34.2 s against 52.7 s for d823f07, run at once
   * - 5
     - tap pieces cut to 0.7 um at the left of each column
     - 21.6 and 21.9 s against 23.3 and 24.0 s for attempt 4, run at once
   * - 6
     - one via2 block per drain piece, or a merged line of via2 cuts
     - 7 to 9% and 4 to 8% slower than attempt 7, run at once; dropped
   * - 7
     - tap pieces on alternate sides of each row
     - 22.9 and 27.2 s against 23.5 and 28.4 s for attempt 5, run at once;
       with the trim set and full met1 on the tap pieces, this is the array
       above

What is left is mostly signoff's own spreading of capacitance and the
structure every row shares. We changed copies of the netlists (experiments,
not layouts) and ran them the same way, two at a time. On attempt 2, which
took 39 to 42 s as drawn, the run took 15.6 s with no coupling capacitors in
``ols_power`` at all, 22.0 s with each segment's share of every coupling on
one of its nodes, and 26.0 s with one node each for the coupling of VIN, VOUT
and GATE. On attempt 4, which took 27.2 s as drawn in that hour, it took
18.1 s with every finger's body on one VIN node and 17.7 s with VOUT as one
node. Every
segment touches VIN through its diffusion in the well, GATE through its
fingers and VOUT through its drain stripes, so no drawing removes those
couplings, and removing the couplings between neighbouring segments made no
difference on attempt 4.

Known weakness of the sense copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MS's source path carries a met2 meander that copies the drops of the MP
segments. RS's inner head rises on a 1 um met2 riser to the SNS tap (the
landing of the met4 SNS line). From the riser's outer end the meander runs
12 times across the sense column, 0.14 um wide at a 0.28 um pitch, stacked
outwards from the SNS stripe's band over RS's inner unit, and ends in a stub
over the SNS stripe's via1 column. The tap is ahead of the meander, so the
trim does not change MS's current, only the source voltage that the segments
copy. The 0.25 mA of MS in 0.14 um of met2 is 1.8 mA/um, under the kit's
average limit of 2.8 mA/um at 90 C. The geometry is in ``layout/switch.py``,
and the netlist has no device for it. ``tests/test_power_layout.py`` holds
the meander over RS's inner unit and to an even run count.

With the 8 runs of the previous array, a draft of this array put the
ideal-loop limit 0.94 to 1.32% low at every corner. ``python -m orglimitsizer.sensecopy
--corner tt --breakdown`` (``orglimitsizer.sensepath``) reads every node
voltage of the operating point at tt, takes the current of each unit from the
wire currents at its terminals, and reads the Kelvin point at the top end of
RREF, where only IREF flows. It passes over the dummies and over MO, whose
gate is on VIN.

.. list-table:: Sense paths at tt, with 8 and with 12 runs
   :header-rows: 1

   * - Figure
     - 8 runs
     - 12 runs
   * - MS current, 249.0 uA from the unit counts
     - 249.97 uA
     - 249.97 uA
   * - Kelvin point to the SNS tap, 170.31 ohm for two RREF units
     - 169.64 ohm
     - 169.64 ohm
   * - SNS tap to MS's finger
     - 33.97 ohm
     - 42.84 ohm
   * - segment current over MS's, 4 from the fingers
     - 3.940 (3.918 to 3.956)
     - 3.993 (3.971 to 4.009)
   * - segments' sources above MS's
     - -1.60 mV
     - -0.09 mV
   * - Kelvin point to the segments' units
     - 7.41 mV (6.43 to 8.20)
     - 7.52 mV (6.53 to 8.32)

MS now carries 0.4% more than the unit counts give, because the SNS tap sits
0.7 ohm nearer the Kelvin point than two RREF units, so a segment needs a
little less than 4 times MS's current. With 12 runs the segments' sources sit
level with MS's, MP carries 199.6 times MS, and the limit reads 0.2 to 0.3%
high at six corners. At the rate between 8 and 12 runs, 10 runs would sit
about 0.4% low (not run).

``make sensecopy`` gives the figures below (``orglimitsizer.sensecopy`` with
``benches/aid/sensecopy.sp``). It closes the loop around the extracted
``ols_power`` with an ideal amplifier of gain 10^4, sinks IREF = 2 uA from
REF, loads VOUT with ``rhard`` and ``cdom`` from the limits file, and finds the
operating point at each of its seven corners. The corrected limit removes the
amplifier's own offset, (GATE - VIN/2)/10^4, by scaling the load current from
VIN - SNS back to VIN - REF. Both runs used ``--jobs 2`` in place of the
target's four at once, on the extraction of each commit.

.. list-table:: Ideal-loop limit into 0.1 ohm, corrected for the amplifier's offset
   :header-rows: 1

   * - Corner
     - Previous array (d823f07), mA
     - Error
     - This array (e6a8748), mA
     - Error
   * - tt
     - 50.013
     - -0.07%
     - 50.178
     - +0.26%
   * - tt_cold
     - 50.040
     - -0.02%
     - 50.171
     - +0.24%
   * - tt_hot
     - 49.990
     - -0.12%
     - 50.170
     - +0.24%
   * - ss_cold
     - 50.115
     - +0.13%
     - 50.180
     - +0.26%
   * - ss_hot
     - 50.068
     - +0.04%
     - 50.185
     - +0.27%
   * - ff_cold
     - 49.930
     - -0.24%
     - 50.157
     - +0.21%
   * - ff_hot
     - 49.880
     - -0.34%
     - 49.972
     - -0.16%

The spread over the corners is 0.214 mA (0.235 mA before). Each corner is one
ngspice process on one thread and takes about 1 to 2 s. The deck does not
clip the amplifier, because a clipped source stalls Newton at ss_cold and
ngspice then falls back to gmin stepping for about a minute. It also sets
reltol to 1e-6, since the default lets the operating point stop up to 1.8 mV
short on nodes at VIN.

With the real amplifier, ``signoff sim signoff/limiter.toml limit --samples
0`` at e6a8748 reads 50.01 to 51.52 mA into 0.1 ohm and 49.66 to 51.37 mA into
25 ohm over the seven corners (50.71 and 50.49 mA at tt), against 49.63 to
51.47 mA in the sign-off run at 90b56ae. With the fault
``sense_width_doubled`` applied to a copy (MS two fingers, RS and RP as they
are) the same bench at tt read 31.99 mA into 0.1 ohm and 32.03 mA into 25 ohm,
outside 42.5 to 57.5 mA.

Note that wire resistors carry no temperature coefficient in signoff's
extraction, so the corners above test the unit bodies and the devices, not
the trim's own drift. In silicon the meander and the drops it copies are all
back-end metal, so they should move together to first order, while a poly
trim would follow the units instead. MO keeps MS's diffusion continuous on
both sides, so in silicon MS should see the same stress as an inner MP finger,
which a sense finger at the end of a diffusion would not. The extraction
models neither.

ols_ctrl layout
---------------

``ols_ctrl`` is drawn from the same device list that the netlist writer
prints (``orglimitsizer.ctrl.devices``). The floor plan (``FLOOR`` in
``layout/ols_ctrl.py``) names the row of every fet, so a change of size or
finger count reaches the layout without an edit, while a fet added to the
circuit must be given a row: the generator refuses a floor plan that leaves
out a fet, names one twice or names one the circuit does not have. At the
time of writing the list holds 106 devices on 67 nets.

The cell is a column 48.6 um wide (rows of 48.2 um and the port pins) that
stands beside ``ols_power`` and is no taller than 275 um, because the area of
``ols_limiter`` is the bounding box of the two.

Floor plan
~~~~~~~~~~

Rows come in pairs that face each other across one channel: the lower row
has its gate bars on top, the upper row is mirrored. Each pair holds one part
of the circuit, so that most nets stay inside one channel and need no trunk.
The mixed pairs put an nfet row under a pfet row, so the two halves of a logic
gate or of the folded cascode sit on either side of the channel they share.
From the bottom the cell holds the rows below, then the two res_high_po
chains (RF and RFR, 22 strips of 0.35 x 60 um each) standing upright side by
side with the MIM plates stacked over them in one column (CF, CR, the two
plates of CFR, then CT with CA beside it).

.. list-table:: Channels of ``ols_ctrl``, from the bottom (layout at 68ef100)
   :header-rows: 1

   * - Channel
     - Row under it
     - Row over it
     - Nets
     - Height of the tracks
   * - 0, 1
     - MBU1 to MBU8, two to a row, pfet
     - pfet
     - 4, 5
     - 2.1, 2.8 um
   * - 2, 3, 4
     - MWP1 to MWP12, two to a row, pfet
     - pfet
     - 4 to 5
     - 1.4 to 2.8 um
   * - 5
     - enable, ready, arming, release and hold logic, nfet
     - the same gates' pfets, and MRS
     - 26
     - 9.8 um
   * - 6
     - IREF ramp: MRW, MVN, MNR, MRK, MNC
     - MVP, MDP, MTS, MREL, MPC
     - 14
     - 6.3 um
   * - 7
     - bias sinks MBD, MIREF, MDD
     - MBP, MB0
     - 7
     - 2.8 um
   * - 8
     - folded cascode nfets and their bias: MINR, MINS, MBT, MBC, MB0C, MDDC, MIREFC
     - MFA, MFB, MCA, MCB, MRP, MPN, MPB, MPR
     - 20
     - 10.5 um
   * - 9
     - GATE's switch and MP's replica: MSWN, MHC, MHS
     - MRM, MSWP, MHOLD, MHT, MDS
     - 12
     - 6.3 um
   * - 10
     - Split & Filter mirror and its replica: MCN1, MCN3, M1 to M3, MR1, MDT, MRR
     - the chains and the plates' drops
     - 14
     - 8.4 um

The series stacks fill the bottom, where their two 16 um devices to a row
leave the rows only their wrap nets to join. The order above them follows the
pins of ``ols_power``: the switch (channel 9) sits at the height of its GATE
pin, and the folded cascode and the mirror are neighbours of it, so that m1,
aout and r1 cross only the switch's rows. A fet that continues the stripe net
of the one before it, from either end of that diffusion, shares it, and a gate
on the net of the fingers before it extends their bar, so a stack row has one
gate contact. Within each pair of rows the generator then swaps and turns the
items while that shortens the summed extent of the channel's nets
(``order_items``); the track heights of all channels add up to 55.3 um,
against 74.4 um in the layout at d823f07 with its rows packed by finger
width.

Where two rows of the same kind stand back to back they share one tap strip,
and only one of them takes a stub from it, to avoid a loop on metal. A pfet
row backing onto an nfet row is held 0.6 um off it, and each run of pfet rows
has an n-well of its own. The tap strips have a licon every 12 um or less, well
within the 15 um that LU.2 and LU.3 allow. Magic joins the licons of every strip
in a well through the well, so each licon closes a loop of the supply, and the
several wells of this floor plan made that costly: with a licon every 3 um, as
in the earlier layout, Magic's network of ``ols_ctrl`` held 741 resistors with
268 loops on VIN and 708 with 160 on VSS, and with 12 um it holds 292 with 65
and 443 with 47 (``signoff extract signoff/limiter.toml ols_ctrl``, loops
counted in ``rc/flat.spice``). d823f07 had 153 with 18 and 534 with 95, with
all its pfet rows in one well; cutting that well in two across one channel
raised its VIN resistors from 153 to 352.

Channels
~~~~~~~~

Every stripe, gate contact and tap takes a met2 stub into the channel its
row faces and drops onto its net's met3 track there. The chains' ends come
down into the top channel on met2, and the plates reach it on met4 drops
beside the column (the lowest plate's drops nearest the plates, so no arm
crosses another plate's drop). Each net is a tree of straight tracks, stubs
and at most one met4 trunk. The taps close loops on VIN and VSS only through
the wells.

Two stubs from opposite sides less than 0.44 um apart (stub width and met2
spacing) would touch. If they belong to one net they share its track, joined
on met2 where they would not touch by themselves (7 such bridges in the
cell). Otherwise the track of the stub from below must lie under the track of
the stub from above. Tracks are packed left edge first, level by level, and a
track waits until every track that must lie under it is placed. When these
constraints form a loop, one net takes a second track in that channel for
its stubs from above (4 of the 120 tracks), joined to the first by a trunk.

A net on more than one channel gets one met4 trunk. The trunks are placed
longest first, each where it meets the fewest other nets: their tracks under
the trunk, and their stubs beside the stretch of its own tracks out to it,
the shortest stretch winning among equals. The cell has 33 trunks, 3 of them
inside one channel, and 30 of its nets use more than one channel. Trunks of
nets whose channels do not overlap may share an x position.

GATE, SNS, REF, m1, m2g, r1 and rep have nothing running beside them. No
other net's track lies on the level next to theirs for more than 0.5 um of
its length, and no other trunk comes within two trunk pitches of theirs over
the same channels; VIN and VSS may, as shields. m2g, rep, SNS and REF stay
inside one channel.

No wire of one net runs along another net's wire on the next metal: two
wires on met2 and met3, or on met3 and met4, may cross, but may not overlap
for more than 0.5 um along either side (the widest wire is 0.4 um). The
generator holds its whole plan to this before it draws, the plates' arms and
bottom-plate runs included (``check_overlaps``), and starts the plates above
the chains' stubs, so no stub runs under a bottom plate. The plates
themselves, met4 over met3 on the capm, are the capacitors and not wiring.

Ports
~~~~~

All seven ports leave the cell on their tracks at the right edge. A port
used in several channels leaves from the one nearest the height of its pin
on ``ols_power`` (``EXIT_HEIGHTS`` in ``ols_ctrl.py``, measured from the
bottom edge that both cells share), so GATE leaves about 2 um above its pin.
REF and SNS leave from the folded cascode's channel, 20 to 30 um under SNS's
pin.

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
   * - REF
     - 4.0 um
     - met4
   * - SNS
     - 5.5 um
     - met4
   * - VIN
     - 8.0 um
     - met5, into the VIN bus

GATE is nearest ``ols_ctrl`` so that its exit crosses no other column. REF
and SNS run side by side, REF nearer, because it leaves ``ols_ctrl`` under
SNS's pin and climbs past it, about 215 um, to its pin at the top of
``ols_power``. The generator refuses a placement in which two nets' wires in
the gap touch or come closer than their metal's spacing.

Measured
~~~~~~~~

``signoff run signoff/limiter.toml --only drc,lvs,pex,lef -j 2`` at 68ef100
passes drc, lvs, pex and lef for all three cells. The extraction figures are
``make coupling`` (``signoff extract`` with the present ``parasitics = "rc"``,
then ``orglimitsizer.coupling``), at 68ef100 and on a checkout of d823f07;
the nodes are the distinct node names on the resistor, capacitor and device
lines, and the coupling capacitors are those between two nets neither of
which is VSS.

.. list-table::
   :header-rows: 1

   * - Figure
     - d823f07
     - 68ef100
   * - ``ols_ctrl`` height
     - 269.6 um
     - 263.3 um
   * - ``ols_ctrl`` area (lvs figure)
     - 13,106 um2
     - 12,801 um2
   * - ``ols_limiter`` area (lvs figure)
     - 46,887 um2
     - 46,887 um2
   * - ``ols_ctrl`` extraction, resistors
     - 2,283
     - 2,039
   * - ``ols_ctrl`` extraction, nodes
     - 1,106
     - 1,135
   * - ``ols_ctrl`` extraction, coupling capacitors
     - 4,070
     - 2,707
   * - ``ols_ctrl`` extraction, coupled pairs of nets
     - 1,304
     - 778
   * - ``ols_limiter`` extraction, resistors
     - 9,769
     - 9,907
   * - ``ols_limiter`` extraction, nodes
     - 4,126
     - 4,163
   * - ``ols_limiter`` extraction, coupling capacitors
     - 6,212
     - 4,785
   * - ``ols_limiter`` extraction, coupled pairs of nets
     - 2,216
     - 1,688
   * - overlaps of met3 with met4 touching no via3
     - 1,605
     - 423
   * - overlaps of met2 with met3 touching no via2
     - 1,236
     - 682

Of the 778 coupled pairs of ``ols_ctrl``, 475 are two nets sharing a channel,
76 a trunk over another net's track, 26 neither, and 201 involve a net that
the router does not join (the chains' inner nodes and the stacks' inner
stripes, which couple to their neighbours). Inside a channel nearly every
pair couples (219 of the 300 in channel 5, 126 of 171 in channel 8), because
Magic couples an edge to the other metals within 8 um of it (``sidehalo`` in
the kit's tech file). A variant with the logic in two channels (``signoff
extract`` of ``ols_ctrl``) cut the pairs only to 744, grew the cell to
274.9 um and took GATE's exit 12.7 um above its pin, so we kept one logic
channel. The whole
block has 138 more resistors than before, 240 of them more on VSS in spite of
ols_ctrl's own VSS falling from 878 to 562; we have not traced why signoff's
reduction of the joined net keeps more.

The cost on the whole block, ``signoff sim signoff/limiter.toml short
--corner tt --at lsc=20e-6 --samples 0`` and ``limit --corner tt --at
rsc=0.1 --samples 0``, each deck then run again with ``ngspice -b`` on one
thread under ``/usr/bin/time``, the baseline from a checkout of d823f07 and the
new layout one after the other on this machine, in two rounds. The first
round ran on the tree of 1c4a7ab, whose layout 68ef100 leaves unchanged, and
the second at 68ef100, in a busier hour:

.. list-table::
   :header-rows: 1

   * - Run
     - d823f07
     - 68ef100
   * - ``short``, 20 uH, CPU time, first round
     - 133.4 s
     - 87.8 s
   * - ``short``, 20 uH, CPU time, second round
     - 180.5 s
     - 116.0 s
   * - ``short``, settled limit
     - 50.546 mA
     - 50.620 mA
   * - ``short``, lowest VOUT after EN falls
     - -0.0964 V
     - -0.1045 V
   * - ``limit``, 0.1 ohm, CPU time, first round
     - 5.5 s
     - 5.1 s
   * - ``limit``, 0.1 ohm, CPU time, second round
     - 8.6 s
     - 8.1 s
   * - ``limit``, 0.1 ohm, first and second round
     - 50.549, 50.597 mA
     - 50.671, 50.671 mA

The settled limit moved by 0.15%, the operating point of ``limit`` by 0.15 to
0.24% (the baseline's own operating point differs by 0.05 mA between two
extractions, ngspice's default relative tolerance) and the lowest VOUT by
8.2 mV. The new ``short`` run took 999 time points against 957. For scale, the same ``short`` deck on d823f07's
netlist with every coupling capacitor that touches an ``ols_ctrl`` net taken
out (3,961 of them) took 95.1 s against 132.8 s as extracted, run one after
the other; it read 50.546 mA and -0.1079 V.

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
31.20 to 64.27 mA, a sigma of 17.4% of their 50.43 mA mean (``signoff sim
signoff/limiter.toml limit --corner tt --samples 40 -j 2`` at 5c45b5b, every
sample solved by Newton's method, Simulation cost below). At 90b56ae the same
row read 14.5%, and at b7da7f1 17.5% without sample 10, which fell through
to ngspice's transient fallback and printed 1.29 mA. We did not trace why a
layout change of ``ols_ctrl`` moved the draws. Nearly all of the spread is
the amplifier's input offset (Amplifier offset, below), and most of that comes
from the bottom mirror, whose devices work in weak inversion at 3.3 uA
against a tail of 1.25 uA, so its threshold mismatch reaches the input
multiplied by about five, and from the fold sources. Wider mirror units and
longer fold sources cut it to about 1.5 mV, but then gm1 falls and RF must
grow to about 50 strips, so that sizing is left to the doublet sweep (row
``case:amp_offset``).

Amplifier offset
~~~~~~~~~~~~~~~~

The kit draws one mismatch sample per device instance and divides it by the
square root of the instance's ``mult``, not of ``m``. A device of seven units
written with ``m = 7`` alone therefore gets one draw for all seven, and its
spread is that of a single unit. The netlist writer writes ``mult`` beside
every ``m`` on a kit device (``netlist.units``), so each unit counts.
``tests/test_mismatch_draws.py`` holds this in one ngspice run of the kit's
tt_mm section with seed 1: 40 seven-unit nfet diodes of 4/1 um at 0.47 uA
per unit, written as the netlist writer writes them, against 280 single
units in the same run. One unit spreads by 1.733 mV, so the seven-unit
diodes should read 0.655 mV, and they read 0.774 mV (1.18 times, inside the
test's 25%). The same diodes with ``m = 7`` alone read 1.452 mV (2.2 times),
so the old netlist would fail the test. The run takes about 5 s.

``make offset`` (``orglimitsizer.offset``) runs ``benches/aid/ampgain.sp`` on
the schematic of ``ols_ctrl`` at tt for seeds 1 to 40 of the kit's tt_mm
section, two runs at a time, and writes the committed record
``design/offset.toml``. At 1a6b973 it read a mean of 1.57 mV and a sigma of
6.78 mV, against 14.98 mV before ``mult`` was written. The same target
measures the limit's slope against an offset source in the SNS wire, on the
two halves as ``signoff extract`` gives them (wire resistance in both) with
the offset deck ``benches/aid/offsetslope.sp``. The whole target took 136 s
with two runs at a time (232 CPU-s, the extraction of both halves included).

.. list-table:: Limit into 0.1 ohm at tt on the extracted halves against an offset in the SNS wire (make offset at 1a6b973)
   :header-rows: 1

   * - Offset (mV)
     - -2
     - 0
     - +2
   * - Limit (mA)
     - 48.211
     - 50.563
     - 52.917

That is 1.176 mA per mV. The limit follows the sense voltage VIN - REF
(43.61 mV), so the hand value is 50.563/43.61 = 1.159 mA per mV, and the
``turnoff_offset`` runs below, which settle at 74.42 mA at tt with 20.3 mV,
give (74.42 - 50.56)/20.3 = 1.175 mA per mV. A unit test holds the record's
slope within 10% of the hand value.

To hold the schematic's figure against the extracted block, we take the
sigma of the 40 samples of the stretch row, remove the plan's other two
mismatch shares in quadrature (MS against MP 2.2%, mirror and resistors 1%)
and divide by the slope. With the samples above, 17.4% becomes 17.2%, or
8.68 mA, which is 7.38 mV at the amplifier's input against 6.78 mV by
``make offset`` (1.09 times). ``tests/test_offset_hand.py`` does this after
every sign-off (``make handcheck``) and accepts 0.65 to 1.55 times, so a
factor of 2 either way fails, as the old 14.98 mV would (0.49 times).

``turnoff_offset`` takes three times the corrected sigma, 20.3 mV. At 5c45b5b
we ran it at every corner on the two halves, ``ols_power`` with wire
resistance and ``ols_ctrl`` extracted with capacitance only (the sign-off's
configuration with ``parasitics = "c"`` on ``ols_ctrl``, ``signoff sim
build/halves.toml turnoff_offset -j 2``).

.. list-table:: turnoff_offset with 20.3 mV in the SNS wire, halves with ols_ctrl at capacitance only (our run at 5c45b5b)
   :header-rows: 1

   * - Corner
     - Held (mA)
     - Lowest VOUT (V)
     - Run (s)
   * - tt
     - 74.42
     - -0.246
     - 59
   * - tt_cold
     - 75.26
     - -0.332
     - 58
   * - tt_hot
     - 73.29
     - -0.158
     - 40
   * - ss_cold
     - 71.03
     - -0.324
     - 53
   * - ss_hot
     - 70.58
     - -0.150
     - 30
   * - ff_cold
     - 78.21
     - -0.319
     - 47
   * - ff_hot
     - 76.03
     - -0.170
     - 20

Every corner now ends with the switch off (at ff_hot GATE 46 mV under VIN
and 1.23 mA of MP's leakage, inside the bench's 50 mV and 2 mA), but the
three cold corners still fall below -0.3 V, by up to 32 mV (row
``limiter:spec:turnoff_offset_undershoot``). The run times are the wall time
of each ngspice run with two at a time on a busy machine.

Switching into a short
~~~~~~~~~~~~~~~~~~~~~~

Four benches of the sign-off switch the block: ``short``, ``turnoff_load``,
``turnoff_offset`` and ``powerup`` (Power-up and bias dropout, below). They
cover findings 1 and 3 of the first review, cases A and B of the second and
finding 8 of the third round (``doc/design_review.rst``). Every one of them,
and ``startup`` too, instances the two extracted halves side by side,
``ols_power`` with wire resistance and ``ols_ctrl`` with capacitance only
(Benches on the two halves, under Simulation cost below). Until commit
34a62c9 ``short``, ``turnoff_load`` and ``startup`` ran on the whole
extracted ``ols_limiter``, and the tables of this section still come from
that time.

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
  extracted halves, with an offset source in the SNS wire between them of
  the sign that leaves current flowing once IREF has ramped to zero. It was
  44.9 mV, three times the 14.98 mV that ``make offset`` read while the
  schematic drew one mismatch sample for a whole multi-unit device, and is
  now 20.3 mV (Amplifier offset, above).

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

.. list-table:: Turn-off benches, sign-off run of .ci/run at b7da7f1, turnoff_offset still with 44.9 mV: lowest VOUT (V)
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

With 44.9 mV, more than the 39 mV sense voltage at the limit,
``turnoff_offset`` held about twice the nominal limit (103.5 mA at tt on the
extracted halves, 124 mA on the schematic), and with IREF ramped to zero the
loop still saw a current to hold. With the corrected 20.3 mV it holds 71 to
78 mA, the switch is off at the end at every corner, and the cold corners
still miss the row by up to 32 mV (Amplifier offset, above). We did not look
further into its waveforms. The cause is the amplifier's offset (row
``case:amp_offset``), and its mirror sizing is left to the doublet sweep.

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
run log reads "Compatibility modes selected: hs a". Four things we found on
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
  to send Newton there. Until 5fb42f9 the cards left out the block's inputs,
  and 12 of the 40 mismatch samples of the stretch row fell into gmin
  stepping. Sample 15, whose limit (50.40 mA) is close to the nominal, shows
  it is not the offset: Newton failed from the nominal cards, with GATE and
  the amplifier's output set to the sample's own solution, and with GATE
  held by a bench source, and converged once IBIAS alone had a card. IBIAS
  is the gate of the bias diode, so every current of the amplifier follows
  it. The cards now cover IBIAS, REF and SNS as well (not VOUT, which
  follows each bench's load), and every sample and every nominal run solves
  by Newton alone.
* **No sweeps.** Under HSPICE compatibility a ``dc`` sweep of the load from
  the fully-on state into the limit fell into gmin stepping at every point
  past the bend into the limit, even in 0.5 ohm steps, while the same sweep
  without compatibility converged at every point. An operating point from
  GATE near VSS (GATE and the amplifier's output at 0.1 V, every other net
  at the limit state) fell into gmin or source stepping in 10 of the 14
  schematic cases. The ``limit`` bench therefore starts from the schematic's limit
  state at the corner, not from the fully-on state that the issue asked for
  (row ``case:limit_fully_on_start``). The reason is that in HSPICE
  compatibility ngspice runs the whole operating-point procedure at every
  sweep point, from the devices' own first guesses, instead of starting from
  the point before. A second ``op`` does the same in either mode. We showed
  both on a latch of two inverters held through 1 ohm and then released: two
  ``op`` runs, or a ``dc`` sweep of the hold resistor under HSPICE
  compatibility, end at the midpoint (0.714 V on both nodes), while the
  sweep without it keeps the latch where the hold put it. So a bench cannot
  solve with the loop held and then release it by a second analysis in the
  same run; new nodesets and a ``reset`` would be needed, which we did not
  try, since the cards on the inputs were enough.
* **Solver.** KLU (``.options klu``) takes about 15 ms per Newton iteration
  on this netlist against about 0.3 s, but on the extracted ``ols_power`` alone with
  GATE held at 0.8 V it failed Newton, gmin and source stepping, where ngspice's
  default sparse solver converged in 7 iterations, and a KLU run of the whole
  block read 50.80 mA at tt_cold against 50.42 mA with the default. The
  benches keep the default solver.

* **Newton alone.** When Newton, gmin and source stepping all fail, ngspice
  45 falls back to a transient from zero with the sources at full value
  ("Transient op started", 10 us by default) and reports success. A forced
  1 ns such run on the extracted block gave 42.94 mA, and in the sign-off run
  at b7da7f1 a mismatch sample took that way and printed 1.29 mA. The
  ``limit``, ``iq`` and ``ron`` benches now turn off all three ways round
  Newton's method, so a point that Newton cannot solve from its cards stops
  the run with "Error: The operating point could not be simulated
  successfully" and "op simulation(s) aborted", which signoff takes as a void
  run. ``.options gminsteps=0 srcsteps=0`` turns off the stepping, and the
  control command ``optran 1 0 0 0 1u 0`` (Newton on, no stepping, a
  transient step of 0) turns off the fallback. ``.options optran=0`` and
  ``.options optran 0 0 0 0 1u 0`` are accepted without a word and change
  nothing, and after ``reset`` the optran command's first three fields are
  lost while its choice of no fallback stays, so the benches carry both
  lines. We showed each on a deck with no operating point (a current source
  into a capacitor): by default ngspice went through gmin and source stepping
  to the fallback and printed 10 V on the capacitor; with the two options,
  straight to the fallback; with both lines, before and after ``reset``, it
  stopped. ``tests/test_newton_only.py`` runs that deck with the lines it
  finds in each of the three benches. The benches that switch in time start
  their transient from an operating point too, and there the stepping is a
  fair way to it, so they open their control section with ``optran 1 1 1 0
  1u 0`` alone: gmin and source stepping stay on and the fallback is off,
  also after ``reset``. The same test runs the deck with that line ahead of
  a transient, which must stop with "tran simulation(s) aborted". None of the
  switching runs of the sign-off at 569c9da needed any stepping.

With the nodesets, every DC bench of the seven corners converged directly on
the extracted block (our own runs of each bench on the deck header and the
extracted netlist that ``signoff sim`` wrote, with HSPICE compatibility,
eight at a time on this machine): ``limit`` in 10 to
16 s, ``iq`` with its three operating points in 27 to 38 s and ``ron`` in 10
to 18 s, against 85 to 1,471 s for ``limit`` in the sign-off run at 688d2fa.
The figures agreed with that run within 0.05 mA (ngspice's default relative
tolerance), except tt into 0.1 ohm, 50.63 against 50.59 mA.

The cards on the inputs and Newton alone leave the figures where they were,
within that tolerance. We ran ``signoff sim signoff/limiter.toml limit iq
ron --samples 0 -j 2`` on the decks of d823f07 (at tt, ss_cold and ff_hot)
and of 96643a1 (at every corner, none of which needed more than Newton).

.. list-table:: DC benches before (d823f07) and after (96643a1) the cards on the inputs and Newton alone
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - limit, 0.1 ohm (mA)
     - 50.597, 50.548
     - 49.952, 49.952
     - 51.429, 51.429
   * - limit, 25 ohm (mA)
     - 50.371, 50.292
     - 49.593, 49.593
     - 51.123, 51.123
   * - iq (uA)
     - 20.005, 20.005
     - 19.724, 19.724
     - 20.258, 20.258
   * - ioff (uA)
     - 17.644, 17.644
     - 16.963, 16.963
     - 18.152, 18.152
   * - ron (ohm)
     - 2.2815, 2.2815
     - 2.6135, 2.6135
     - 2.1215, 2.1215

Only the two tt limits moved, because Newton stops within its tolerance
wherever it came from. With ``.options reltol=1e-6`` added to copies of the
decks of both runs, both starts read 50.5486 mA into 0.1 ohm and 50.3341 mA
into 25 ohm, so the old and the new figures lie 0.05 and 0.04 mA either side
of the same solution.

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
nodesets and took 124 to 388 s each, the largest share of the run. With the
cards on the inputs and Newton alone they take a fifth of the time. We ran
``signoff sim signoff/limiter.toml limit --corner tt --samples 40 -j 2``
on the decks of a6122ea and then of 5c45b5b, one after the other on this
machine with the other sessions' runs beside them (load about 8 on eight
cores). The 40 samples took 800 run-seconds before, 12 of them in dynamic
gmin stepping for 29 to 93 s each and the rest 4 to 7 s each, and 179
run-seconds after, 3.7 to 6.1 s each (the wall time of each ngspice run,
two at a time, so about its CPU time). The row read 17.379% before and
17.377% after, every sample within 0.03 mA of its old value. The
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
to 39 nodes: 5,339 resistors on 356 nodes. The row strips then got a licon
every 3 um or less and met1 only at their stub (``taps.draw_strip``), and
VSS of ``ols_ctrl`` reduced to 878 resistors on 268 nodes (the whole block
from 14,377 to 9,770); the floor plan of ``ols_ctrl`` layout, above, spaces
the licons 12 um apart. The factorisation per Newton iteration fell only from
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
These trunks crossed the tracks, and no wire ran along another's on the next
metal except the chains' stubs under the lowest bottom plate. The floor plan
of ``ols_ctrl`` layout, above, takes that lever: 778 coupled pairs instead of
1,304, and the ``short`` run through 20 uH at tt 34 to 36% faster.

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

Benches on the two halves
^^^^^^^^^^^^^^^^^^^^^^^^^

The benches that switch in time (``short``, ``turnoff_load``,
``turnoff_offset`` and ``startup``) instance ``ols_power`` and ``ols_ctrl``
side by side, with GATE, SNS and REF as nets of the deck, and start from
``benches/nodesets_halves.inc``. ``signoff/limiter.toml`` extracts
``ols_ctrl`` with capacitance only (``parasitics = "c"``), while
``ols_power`` and ``ols_limiter`` keep their wire resistance. ``ols_ctrl``
carries microamperes, so its wires drop microvolts, yet its resistance
network with the net-to-net coupling took about 70% of a ``short`` run on the
whole block (above). The wiring in the gap between the halves, which the decks
leave out, is about 10 fF on REF against the 5.2 pF of CREF. ``limit``,
``ron`` and ``iq`` stay on the whole ``ols_limiter`` with wire resistance
everywhere.

The halves may stand in for the block only while both read the same figures.
``make halves`` (``orglimitsizer.halves``) writes two configurations into
``build/halves`` from ``signoff/limiter.toml``. One is the committed
configuration. The other puts ``ols_ctrl`` back at wire resistance and
rewrites ``short``, ``turnoff_load`` and ``startup`` onto one
``ols_limiter``, naming inner nets as the flat extraction does (``v(gate)``
becomes ``v(xdut.gate)`` and ``v(xctrl.hold)`` becomes
``v(xdut.xctrl_hold)``). Without their comments, the rewritten decks are
those of d823f07 line for line. A deck with anything between the halves, such
as the offset source of ``turnoff_offset``, is refused. The target runs
``short`` through 20 uH and ``turnoff_load`` at tt, ss_cold and ff_hot on
both, two ``signoff sim`` runs at a time, and fails when a current (peak and
settled in ``short``, the current before EN falls in ``turnoff_load``)
differs by more than 0.5%, a lowest VOUT by more than 10 mV, a figure is
missing or a run fails. A deck withholds its figure when the current has not
settled or the switch is not off at the end, so both netlists must also reach
the same verdicts. We ran it once at ffb812d on the present layouts, from
16:25 to 16:43 UTC with a load average of 7 to 11 on this machine's eight
cores, and it passed.

.. list-table:: make halves at ffb812d: whole extracted ols_limiter against the two halves
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Whole block
     - Halves
     - Difference
   * - short, tt
     - ipeak_ma / isettle_ma
     - 50.5465 / 50.5456
     - 50.5107 / 50.5098
     - -0.071% / -0.071%
   * - 
     - vout_min_v
     - -0.09638
     - -0.09632
     - +0.06 mV
   * - short, ss_cold
     - ipeak_ma / isettle_ma
     - 48.7083 / 48.6780
     - 48.6907 / 48.6591
     - -0.036% / -0.039%
   * - 
     - vout_min_v
     - -0.13018
     - -0.12983
     - +0.35 mV
   * - short, ff_hot
     - ipeak_ma / isettle_ma
     - 51.4253 / 51.4237
     - 51.3937 / 51.3921
     - -0.061% / -0.061%
   * - 
     - vout_min_v
     - -0.07874
     - -0.07835
     - +0.39 mV
   * - turnoff_load, tt
     - ion_ma
     - 19.5012
     - 19.5013
     - +0.001%
   * - 
     - vout_min_v
     - -0.01168
     - -0.01282
     - -1.14 mV
   * - turnoff_load, ss_cold
     - ion_ma
     - 17.4845
     - 17.4849
     - +0.002%
   * - 
     - vout_min_v
     - -0.01016
     - -0.01067
     - -0.51 mV
   * - turnoff_load, ff_hot
     - ion_ma
     - 21.4899
     - 21.4900
     - +0.000%
   * - 
     - vout_min_v
     - 0.05273
     - 0.05128
     - -1.44 mV

The limit reads 0.04 to 0.07% lower on the halves, and every lowest VOUT
agrees within 1.5 mV. We did not trace which difference of the netlists, the
wire resistance of ``ols_ctrl`` or the wiring in the gap, lowers the limit.
The same runs gave the cost of one ``short`` run through 20 uH at tt: 159.6
CPU-s of analysis on the whole block (162.0 s elapsed, 3,063 iterations) and
53.5 CPU-s on the halves (56.1 s elapsed, 3,134 iterations), run side by
side. Factorisation is what the halves save: in the runs of the cost table
below, the whole block's run spent 35.5 s loading the matrix, 139.5 s
factorising and 18.9 s solving (7,069 equations, 111,952 fill-ins), and a
halves run at 34a62c9 19.1, 24.6 and 5.1 s (6,131 equations, 60,918
fill-ins), so what is left is loading and factorising in about equal parts.

The cost of every switching bench at every corner, before and after the
move, comes from one run of ``python -m orglimitsizer.halves cost --out
build/benchcost --whole-edit "tran 50n 14u 0 100n=>tran 50n 14u"`` at
678d4fd, from 17:23 to 19:16 UTC with a load average of 2 to 8. It ran each
bench at each corner on the whole block, with ``ols_ctrl`` at wire resistance
and ``startup`` at its old 50 ns steps, and on the halves as committed, the
two taking turns two runs at a time, so each pair met about the same load.
The figures are ngspice's CPU time of the analyses (``rusage``), which leaves
out about 3 s of loading per run. The CPU time of one run moved by up to 1.6
times with the load on this machine (``short`` through 1 uH at tt on the
halves, 37.5 and 59.4 CPU-s for 2,531 and 2,532 iterations), so only the
pairs compare.

.. list-table:: CPU-s of analysis, whole block / halves, halves cost at 678d4fd (short: the sum of its five inductances)
   :header-rows: 1

   * - Bench
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - short
     - 996 / 286
     - 989 / 249
     - 649 / 181
     - 963 / 253
     - 803 / 192
     - 1,061 / 208
     - 656 / 140
   * - short, 20 uH alone
     - 199 / 57
     - 240 / 50
     - 149 / 38
     - 220 / 59
     - 210 / 37
     - 291 / 57
     - 98 / 23
   * - turnoff_load
     - 148 / 42
     - 125 / 35
     - 99 / 28
     - 172 / 43
     - 102 / 26
     - 120 / 29
     - 93 / 23
   * - turnoff_offset
     - 261 / 80
     - 227 / 49
     - 138 / 31
     - 197 / 53
     - 91 / 32
     - 154 / 48
     - 99 / 22
   * - startup
     - 95 / 15
     - 64 / 11
     - 56 / 11
     - 43 / 9
     - 49 / 9
     - 53 / 9
     - 60 / 10

In all, the 56 runs took 8,564 CPU-s on the whole block and 2,123 CPU-s on the
halves, a quarter: ``short`` 6,117 and 1,508, ``turnoff_load`` 859 and 226,
``turnoff_offset`` 1,167 and 315, ``startup`` 421 and 74 (the 100 ns steps
take about a third off the halves' figure). The same runs held the halves against the
whole block at all seven corners and five inductances. Every verdict was the
same, the currents agreed within 0.09% (``short`` at ff_cold directly into
0.1 ohm), the lowest VOUT within 3.5 mV (``turnoff_load`` at tt_cold), and
the turn-on time within 0.2%. On the halves the current came within 1% of the
limit at most 21.0 us after EN rose (ss_cold), 3 us before the window of the
settled check opens, and the switch was off at most 46.2 us after EN fell
(ss_hot), 6.3 us before the end-of-run check, as on the whole block, so the
windows of ``short`` have little to give.

The layouts of both halves changed after these runs (MP in 20 um fingers,
``ols_ctrl`` in channels by function), so we ran ``make halves`` again on
the layouts of 569c9da, at 2125f46, from 20:24 to 20:31 UTC on an otherwise
idle machine. It passed.

.. list-table:: make halves at 2125f46: whole extracted ols_limiter against the two halves
   :header-rows: 1

   * - Bench, corner
     - Peak and settled current, halves against whole
     - Lowest VOUT, whole and halves (V)
   * - short, tt
     - -0.220%, -0.220%
     - -0.10482, -0.10434
   * - short, ss_cold
     - -0.171%, -0.169%
     - -0.14350, -0.14349
   * - short, ff_hot
     - -0.223%, -0.223%
     - -0.07752, -0.07693
   * - turnoff_load, tt
     - +0.001% (current before EN falls)
     - -0.01401, -0.01820
   * - turnoff_load, ss_cold
     - +0.002%
     - -0.01410, -0.01155
   * - turnoff_load, ff_hot
     - +0.000%
     - +0.05113, +0.05115

The limit now reads 0.17 to 0.22% lower on the halves, against 0.04 to
0.07% before; the whole block's limit rose by about 0.2% with the new
``ols_ctrl`` (the whole-block ``short`` at tt read 50.78 mA against 50.55 mA),
while the halves moved less. The lowest VOUT agrees within 4.2 mV. In these
runs one ``short`` through 20 uH at tt took 113.4 CPU-s of analysis on the
whole block and 40.4 CPU-s on the halves, two at a time.

Note that signoff names the pieces of a net differently each time it
extracts the same layout (``VOUT__label3xt297`` in one extraction,
``VOUT__label3xt196`` in the next, with the same resistor and capacitor
values), so ngspice orders its matrix otherwise and takes another path of
time steps, while on one netlist it repeats a run exactly. The lowest VOUT of
``turnoff_load`` at tt on the halves read -12.8, -20.5 and -12.2 mV on three
extractions at 34a62c9 to 678d4fd (our own runs of ``orglimitsizer.halves``),
and the iterations of one ``short`` run at tt moved by up to a third
(0.2 uH, 3,689 and 2,355). A difference of that size between the two
netlists, or between two settings of a deck, is within this spread.

Two more levers on the benches' own cost were tried on the halves, each held
to the same figures as today's decks at tt, ss_cold and ff_hot (currents
within 0.5%, lowest VOUT within 10 mV, the same verdicts). Both trials are
runs of ``python -m orglimitsizer.halves cost --netlist halves`` with the
trial setting and without it, two at a time, one after the other.

* **KLU.** With ``.options klu`` every bench took far more Newton iterations,
  and two of them read the wrong circuit state. At tt, ``short`` through
  20 uH read the same figures (0.001% and 0.9 mV) but took 282 against 52
  CPU-s of analysis, 100,674 against 3,145 iterations (34a62c9), and its
  operating point needed gmin stepping. ``turnoff_offset`` read within 2.2 mV
  in 370 against 56 CPU-s. The operating points of ``turnoff_load`` and
  ``startup`` failed Newton, gmin and source stepping, and ngspice's
  transient fallback left the switch off: ``turnoff_load`` read 0.094 mA
  before EN fell instead of 19.50 mA, and ``startup`` never brought VOUT to
  90% of VIN, after 295 and 215 CPU-s (678d4fd). A factorisation costs about
  a seventh of the default solver's, but Newton needs about 28 iterations per
  time point instead of 2.5, and the operating points fail as in the DC runs
  above. The decks keep the default solver.
* **Steps and windows.** In ``short`` through 20 uH at tt, 300 of the 973
  accepted time points sit at the 200 ns bound in quiet stretches, 480 follow
  the ringing of ``lsc`` with ``cdom`` while the hold engages, and the last
  15 us hold 75. With steps of at most 400 ns over the five inductances,
  ``short`` took 11% fewer iterations at tt and ff_hot but 9% more at
  ss_cold (580 against 605 CPU-s in all), ``turnoff_load`` 12% less CPU and
  ``turnoff_offset`` 9% less (418f136). The figures agreed, the lowest VOUT
  of ``turnoff_load`` within 8.9 mV, but these gains lie within the spread
  between extractions, so the decks keep 200 ns. The windows keep their
  length, since the settled check has 3 us to spare and the end-of-run check
  6.3 us (above). ``startup`` now takes steps of at most 100 ns instead of
  50 ns. At tt, ss_cold and ff_hot its turn-on time and inrush moved by under
  0.03% and its GATE slope by 0.2%, for 36 to 38% fewer iterations
  (418f136). At 200 ns the slope moved by 2.7%.

The whole sign-off on two cores
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the switching benches on the halves, ``ols_ctrl`` in channels by
function, MP in 20 um fingers and the mismatch samples solved by Newton
alone, the whole ``.ci/run`` on a clean clone of 569c9da, held to two cores
by ``taskset -c 0,1`` with an empty HOME on an otherwise idle machine, took
1,016 s: install 13 s, build 4 s, tests 28 s, sign-off 967 s (spec 905 s,
faults 61 s, pex 54 s, lvs 39 s, drc 31 s, lef 4 s, partly side by side),
hand checks 4 s. The CI run at cc17c84 took 3,074 s on eight cores, about
158 minutes on two, and its ngspice runs added up to 19,461 run-seconds;
these add up to 1,672, with the ``powerup`` short form new among them.

.. list-table:: Wall time of each ngspice run, two at a time on two cores, .ci/run at 569c9da (s)
   :header-rows: 1

   * - Bench
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - short, 0 / 0.2 / 1 / 5 / 20 uH
     - 26 / 28 / 32 / 38 / 33
     - 17 / 31 / 35 / 34 / 33
     - 15 / 17 / 16 / 18 / 18
     - 12 / 22 / 27 / 28 / 34
     - 15 / 14 / 18 / 33 / 27
     - 17 / 23 / 23 / 25 / 27
     - 12 / 12 / 15 / 17 / 12
   * - turnoff_load
     - 22
     - 17
     - 17
     - 19
     - 19
     - 22
     - 16
   * - turnoff_offset
     - 32
     - 38
     - 26
     - 35
     - 21
     - 26
     - 16
   * - startup
     - 8
     - 6
     - 6
     - 7
     - 6
     - 6
     - 6
   * - powerup, case 20 / 21 / 22
     - 49 / 31 / 34
     -
     -
     - 40 / 17 / 18
     -
     -
     - 43 / 26 / 23
   * - limit, 0.1 / 25 ohm
     - 3 / 3
     - 3 / 3
     - 3 / 3
     - 3 / 3
     - 3 / 3
     - 3 / 3
     - 3 / 2
   * - iq
     - 5
     - 5
     - 6
     - 6
     - 7
     - 6
     - 5
   * - ron
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2

The 40 mismatch samples of ``limit`` took 2 to 4 s each, 120 s in all. By
bench the runs add up to: ``short`` 803 s, ``powerup`` 282 s,
``turnoff_offset`` 195 s, ``limit`` with its samples 160 s, ``turnoff_load``
132 s, ``startup`` 45 s, ``iq`` 39 s and ``ron`` 16 s.

The issue set one more target, a ``short`` run at tt through 20 uH in at
most 60 CPU-s where the whole block took 476 s, three runs at once on an
otherwise idle machine. We took the run folders of that case and ran the
three netlists with ngspice, three at once, beside two ``powerup`` runs of
our own: the whole block of d823f07 (the design of cc17c84) took 260.3
CPU-s, its halves 72.0 s, and the halves at b431790 (the layouts of
569c9da) 41.8 s. Scaled by the whole block, the halves now take about 76
CPU-s at the speed of the issue's run, so that target is missed (row
``simcost:short_tt_20uH``, which lists what was tried). Of those 41.8 s,
13.3 s are the evaluation of the 824 devices and 20.9 s the factorisation
of 4,047 equations with 36,966 fill-ins; the coupling that signoff spreads
over four nodes of each net and the finger bodies chained along the wells
are what is left in the layout (The switch array, above).


Rules for the test mux
----------------------

The mux's REF channel is fed from a replica IREF/RREF leg (its own mirror
output and its own RREF string) that the amplifier does not use, so selecting
the channel with a discharged pad cannot pull the amplifier's REF. The mux
bench selects each channel with a discharged 10 pF pad while the limit holds a
hard short.
