* limit: settled current into rsc, followed down from the fully-on state

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iibias vin ibias 2u
Vload vout load 0
Rsc load vss {rsc}
Cdom vout vss {cdom}

* Newton's starting point: the control half fully on, as the schematic solves it
.param state=0
.include nodesets.inc
.csparam rsc_end = {rsc}

.control
* The nodesets follow the corner's temperature (see nodesets.inc). At 27 C the
* values read with the deck hold, and reading the circuit again would cost as
* much as the analysis.
let temp_c = $temp
if temp_c <> 27
  alterparam tcorner = $temp
  reset
end
* With rsc + 40 ohm the switch is fully on (under 43 mA), GATE near VSS. The
* sweep lowers the load in 2 ohm steps to rsc, each point solved from the one
* before, so the limit is reached from the fully-on state and a fully-on
* solution could not hide (3 ohm steps fell into gmin stepping at the bend
* into the limit). The figure is printed only if the sweep ended at rsc.
let rsc_start = rsc_end + 40
dc rsc $&rsc_start $&rsc_end -2
let last = length(i(vload)) - 1
let rsc_last = v(load)[last] / i(vload)[last]
if abs(rsc_last / rsc_end - 1) < 1e-3
  let ilim_ma = 1000 * i(vload)[last]
  echo "ilim_ma = $&ilim_ma"
end
.endc
.end
