* ron: VIN to VOUT of the enabled ols_limiter at 10 mA

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iibias vin ibias 2u
Iload vout vss 10m
Cdom vout vss {cdom}

* Newton's starting point: the control half fully on, as the schematic solves it
.param state=0
.include nodesets.inc

.control
* The nodesets follow the corner's temperature (see nodesets.inc). At 27 C the
* values read with the deck hold, and reading the circuit again would cost as
* much as the analysis.
let temp_c = $temp
if temp_c <> 27
  alterparam tcorner = $temp
  reset
end
op
let ron_ohm = (v(vin) - v(vout)) / 10m
echo "ron_ohm = $&ron_ohm"
.endc
.end
