* short: EN rises into rhard through lsc, the limit settles, then EN falls

* the two extracted halves side by side, ols_ctrl with capacitance only
Xpower vin vout vss gate sns ref ols_power
Xctrl vin vss en ibias gate sns ref ols_ctrl
Vin vin 0 {vdd}
Vss vss 0 0
Iibias vin ibias 2u
Ven en 0 pwl(0 0 0.5u 0 0.51u {vdd} 30.5u {vdd} 30.51u 0)
Rsc vout short {rhard}
Lsc short vss {lsc}
Cdom vout vss {cdom}

* Newton's starting point: EN low with the bias present (GATE held at VIN),
* as the schematic solves it at the corner, named for the halves
.param state=1
.include nodesets_halves.inc

* Windows, sized to the events on the schematic (doc/design.rst, Switching into
* a short): the current comes within 1% of the limit 17 to 22 us after EN rises
* (tt, ss_cold), and the switch is off, GATE held at VIN, 16 to 23 us after EN
* falls at tt and ss_cold and 41 us after at ss_hot, the slowest; the run goes
* on for 54.5 us after EN falls.
* Gear integration with steps of at most 200 ns: against trapezoidal steps of at
* most 10 ns it read the same peak and settled current within 0.02 mA and the
* lowest VOUT within 0.7% at 5 and 20 uH, tt, ss_cold and ff_hot, on the
* schematic. Trapezoidal steps follow the undamped ringing of 0.2 uH with cdom
* at a few microvolts, and at steps of at most 500 ns read -0.30 V against
* -0.18 V at ss_cold and 20 uH.
.options method=gear

.control
* No transient fallback for the starting point: ngspice 45 would otherwise
* start from the end of a transient from zero and report it as the operating
* point. Gmin and source stepping stay allowed.
optran 1 1 1 0 1u 0
* The nodesets follow the corner's temperature (see nodesets_halves.inc). At 27 C the
* values read with the deck hold, and reading the circuit again would cost as
* much as the analysis.
let temp_c = $temp
if temp_c <> 27
  alterparam tcorner = $temp
  reset
end
tran 200n 85u
let il = 1000 * i(lsc)

* switch-on: the peak up to EN falling over the current of its last 2 us, which
* counts as settled only if it moved less than 1% over the 4 us before. The
* measures carry names of their own, because signoff reads every "name = value"
* line, a measure's own too, and a figure must not be printed unjudged.
meas tran peak max il from=0.51u to=30.5u
meas tran settled avg il from=28.5u to=30.5u
meas tran iearlier avg il from=24.5u to=26.5u
echo "ipeak_ma = $&peak"
let drift = abs(settled - iearlier) / settled
if drift < 0.01
  let overshoot_pct = 100 * (peak / settled - 1)
  echo "isettle_ma = $&settled"
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "short: the current moved $&drift of itself over the 4 us before EN fell: not settled"
end

* the waveform, for the plot of the worst switch-on (make shortplot)
wrdata short_wave.txt il v(vout) v(gate)

* turn-off: the lowest VOUT after EN falls, judged only if the switch is off at
* the end: GATE within 50 mV of VIN and the current under 2 mA (MP's own leakage
* with its gate at VIN is 0.73 mA at ff_hot on the schematic)
meas tran lowest min v(vout) from=30.51u to=85u
meas tran iend avg il from=83u to=85u
meas tran gate_end min v(gate) from=83u to=85u
let held = v(vin)[0] - gate_end
if abs(iend) < 2 and held < 0.05
  echo "vout_min_v = $&lowest"
else
  echo "short: $&iend mA and GATE $&held V under VIN at the end: the switch is not off"
end
.endc
.end
