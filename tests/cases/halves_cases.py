"""Inputs of the halves comparison tests: a block netlist, decks and run logs."""

BLOCK = """* ols_limiter
.include ols_power.spice
.include ols_ctrl.spice
.subckt ols_limiter VIN VOUT VSS EN IBIAS SNS REF
Xpower VIN VOUT VSS GATE SNS REF ols_power
Xctrl VIN VSS EN IBIAS GATE SNS REF ols_ctrl
.ends
"""

# a halves deck with a probe on GATE and one inside ols_ctrl
DECK = """* switch: EN rises into a load

* the two halves
Xpower vin vout vss g sns ref ols_power
Xctrl vin vss en ibias g sns ref ols_ctrl
Vin vin 0 {vdd}
Rload vout vss 90
.param state=0
.include nodesets_halves.inc
.control
tran 200n 10u
meas tran gate_end min v(g) from=8u to=10u
let hold = v(xctrl.hold) / v(vin)
let bias = v(xpower.x1.n)
echo "vout_v = 1.0"
.endc
.end
"""

WHOLE = """* switch: EN rises into a load

* the two halves
Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Rload vout vss 90
.param state=0
.include nodesets.inc
.control
tran 200n 10u
meas tran gate_end min v(xdut.gate) from=8u to=10u
let hold = v(xdut.xctrl_hold) / v(vin)
let bias = v(xdut.xpower_x1_n)
echo "vout_v = 1.0"
.endc
.end
"""

# an offset source between the halves, as in turnoff_offset
OFFSET = DECK.replace("Xctrl vin vss en ibias g sns ref ols_ctrl",
                      "Xctrl vin vss en ibias g sns_amp ref ols_ctrl\nVoff sns_amp sns 10m")

CONFIG = """include = "signoff/limiter.limits.toml"

[[cell]]
name = "ols_power"
parasitics = "rc"

[[cell]]
name = "ols_ctrl"
parasitics = "c"

[[bench]]
name = "ron"
deck = "benches/ron.sp"

[[bench]]
name = "short"
deck = "benches/short.sp"

[[spec]]
name = "row"
figure = "short.vout_min_v"
min = -0.3
"""

SHORT_LOG = """Circuit: * short: EN rises into rhard through lsc, the limit settles, then EN falls
peak                =  5.051071e+01 at=  3.050000e-05
settled             =  5.050980e+01 from=  2.850000e-05 to=  3.050100e-05
ipeak_ma = 50.5107
isettle_ma = 50.5098
overshoot_pct = 0.00180163
lowest              =  -9.631893e-02 at=  5.346404e-05
vout_min_v = -0.0963189
Total elapsed time (seconds) = 56.854 
Total iterations = 3134
Transient timepoints = 1240
Total analysis time (seconds) = 54.3111
"""
