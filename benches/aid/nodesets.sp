* nodesets: the schematic ols_limiter in one state, solved for make nodesets

* The fields between @ signs are filled in by orglimitsizer.nodesets.
.lib "@MODELS@" @PROCESS@
.include "@SPICE@/ols_power.spice"
.include "@SPICE@/ols_ctrl.spice"
.include "@SPICE@/ols_limiter.spice"
.temp @TEMP@
.param vdd=@VDD@

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Ven en 0 @EN@
Iibias vin ibias @IBIAS@
Rload vout vss @LOAD@

.control
op
print all
.endc
.end
