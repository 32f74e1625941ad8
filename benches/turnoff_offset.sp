* turnoff_offset: the short bench through 20 uH with a 3-sigma amplifier offset in the SNS wire

* The two extracted halves side by side, as the loop bench breaks GATE, with a
* source in the SNS wire: the amplifier sees SNS higher than it is, so it takes
* the sensed current for less than it is. That is the sign that leaves current
* flowing once IREF has ramped to zero (second review, case B). The offset is
* three times the sigma of the amplifier's input offset over 40 mismatch seeds
* of the kit at tt (make offset: 6.78 mV, so 20.3 mV).
Xpower vin vout vss gate sns ref ols_power
Xctrl vin vss en ibias gate sns_amp ref ols_ctrl
Voff sns_amp sns 20.3m
Vin vin 0 {vdd}
Vss vss 0 0
Iibias vin ibias 2u
Ven en 0 pwl(0 0 0.5u 0 0.51u {vdd} 30.5u {vdd} 30.51u 0)
Rsc vout short {rhard}
Lsc short vss 20u
Cdom vout vss {cdom}

* Newton's starting point: EN low with the bias present (GATE held at VIN),
* as the schematic solves it at the corner, named for the halves
.param state=1
.include nodesets_halves.inc

* Windows and integration as in the short bench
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
tran 200n 85u
let il = 1000 * i(lsc)
* measures carry names of their own: signoff reads every "name = value" line
meas tran peak max il from=0.51u to=30.5u
meas tran settled avg il from=28.5u to=30.5u
echo "ipeak_ma = $&peak"
echo "isettle_ma = $&settled"

* the lowest VOUT after EN falls, judged only if the switch is off at the end:
* GATE within 50 mV of VIN and the current under 2 mA (MP's own leakage)
meas tran lowest min v(vout) from=30.51u to=85u
meas tran iend avg il from=83u to=85u
meas tran gate_end min v(gate) from=83u to=85u
let held = v(vin)[0] - gate_end
if abs(iend) < 2 and held < 0.05
  echo "vout_min_v = $&lowest"
else
  echo "turnoff_offset: $&iend mA and GATE $&held V under VIN at the end: the switch is not off"
end
.endc
.end
