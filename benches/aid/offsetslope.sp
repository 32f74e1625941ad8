* offsetslope: the limit into 0.1 ohm against an offset in the SNS wire, on the two extracted halves

* The fields between @ signs are filled in by make offset. A positive offset
* makes the amplifier see SNS higher than it is, as in the turnoff_offset bench.
.lib "@MODELS@" tt
.include "@POWER@"
.include "@CTRL@"
.temp 27
.param vdd=1.8 state=3
.include "@NODESETS@"

Xpower vin vout vss gate sns ref ols_power
Xctrl vin vss en ibias gate sns_amp ref ols_ctrl
Voff sns_amp sns 0
Vin vin 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iibias vin ibias 2u
Vload vout load 0
Rsc load vss 0.1
Cdom vout vss 100p

.control
foreach step @STEPS@
  alter voff dc = $step
  op
  let offset_mv = 1000 * v(sns_amp, sns)
  let ilim_ma = 1000 * i(vload)
  let sense_mv = 1000 * v(vin, ref)
  echo "offset_mv = $&offset_mv"
  echo "ilim_ma = $&ilim_ma"
  echo "sense_mv = $&sense_mv"
end
.endc
.end
