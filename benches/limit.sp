* limit: settled current into rsc, solved from the fully-on state

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iibias vin ibias 2u
Vload vout load 0
Rsc load vss {rsc}
Cdom vout vss {cdom}

* GATE starts near VSS, so a fully-on solution would be found if there were one
.nodeset v(xdut.gate)=0.1

.control
op
let ilim_ma = 1000 * i(vload)
echo "ilim_ma = $&ilim_ma"
.endc
.end
