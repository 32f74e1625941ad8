* startup: EN rises into 180 ohm and cdom, from the disabled state with the bias present

* the two extracted halves side by side, as in the short bench
Xpower vin vout vss gate sns ref ols_power
Xctrl vin vss en ibias gate sns ref ols_ctrl
Vin vin 0 {vdd}
Vss vss 0 0
Iibias vin ibias 2u
Ven en 0 pwl(0 0 1u 0 1.01u {vdd})
Rload vout vss 180
Cdom vout vss {cdom}

* Newton's starting point: the control half disabled with the bias present,
* as the schematic solves it, named for the halves
.param state=1
.include nodesets_halves.inc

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
* Steps of at most 100 ns: against 50 ns the turn-on time and the inrush moved
* by under 0.03% and the GATE slope by 0.2% at tt, ss_cold and ff_hot on the
* halves, for a third fewer iterations. At 200 ns the slope moved by 2.7%.
tran 50n 14u 0 100n
let ratio = v(vout) / v(vin)
meas tran ton when ratio = 0.9 rise=1
meas tran ipeak min i(vin)
let ton_us = (ton - 1.01u) * 1e6
let inrush_ma = -1000 * ipeak
echo "ton_us = $&ton_us"
echo "inrush_ma = $&inrush_ma"

* soft-start slope of GATE while MP is still off, for the hand check
let drive = v(vin) - v(gate)
meas tran upper when drive = 0.2 rise=1
meas tran lower when drive = 0.6 rise=1
let gate_slope_v_us = 0.4 / ((lower - upper) * 1e6)
echo "gate_slope_v_us = $&gate_slope_v_us"
.endc
.end
