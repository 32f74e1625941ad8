* turnoff_load: EN falls while the switch carries 90 ohm through 20 uH, fully on

* the two extracted halves side by side, as in the short bench
Xpower vin vout vss gate sns ref ols_power
Xctrl vin vss en ibias gate sns ref ols_ctrl
Vin vin 0 {vdd}
Vss vss 0 0
Iibias vin ibias 2u
Ven en 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Rload vout load 90
Lload load vss 20u
Cdom vout vss {cdom}

* Newton's starting point: the switch fully on (state 0, into 100 ohm), as the
* schematic solves it at the corner, named for the halves
.param state=0
.include nodesets_halves.inc

* With the current under the loop's reach, EN low ramps IREF to zero, the loop
* takes the current only in the last microseconds of the ramp, and GATE is
* released once the sensed current is under about 4 mA (doc/design.rst,
* Switching into a short). The run goes on for 79 us after EN falls: at ss_hot,
* the slowest corner, GATE was still 0.21 V under VIN 55 us after EN fell. Gear integration with steps of at most 200 ns, as
* in the short bench (checked against trapezoidal steps of at most 10 ns there
* and here, doc/design.rst).
.options method=gear

.control
* No transient fallback for the starting point: ngspice 45 would otherwise
* start from the end of a transient from zero and report it as the operating
* point. Gmin and source stepping stay allowed.
optran 1 1 1 0 1u 0
let temp_c = $temp
if temp_c <> 27
  alterparam tcorner = $temp
  reset
end
tran 200n 80u
let il = 1000 * i(lload)
meas tran ion avg il from=0.5u to=1u
echo "ion_ma = $&ion"

* Measures carry names of their own: signoff reads every "name = value" line.
* For the hand check (tests/test_turnoff_hand.py): the steepest fall of the
* load current, the current and its slope where VOUT is lowest, and the current
* left in the inductor when the hold engages
let slope = deriv(il)
meas tran steepest min slope from=1.01u to=80u
let slope_ma_us = steepest * 1e-6
echo "slope_ma_us = $&slope_ma_us"
meas tran tmin min_at v(vout) from=1.01u to=80u
meas tran i_lowest find il at=tmin
meas tran slope_min find slope at=tmin
let slope_min_ma_us = slope_min * 1e-6
echo "imin_ma = $&i_lowest"
echo "slope_min_ma_us = $&slope_min_ma_us"
let hold = v(xctrl.hold) / v(vin)
meas tran hold_top max hold from=1.01u to=80u
if hold_top > 0.5
  meas tran i_hold find il when hold=0.5 rise=1 from=1.01u
  echo "ires_ma = $&i_hold"
end

* the lowest VOUT, judged only if the switch is off at the end: GATE within
* 50 mV of VIN and the current under 2 mA (MP's own leakage)
meas tran lowest min v(vout) from=1.01u to=80u
meas tran iend avg il from=78u to=80u
meas tran gate_end min v(gate) from=78u to=80u
let held = v(vin)[0] - gate_end
if abs(iend) < 2 and held < 0.05
  echo "vout_min_v = $&lowest"
else
  echo "turnoff_load: $&iend mA and GATE $&held V under VIN at the end: the switch is not off"
end
.endc
.end
