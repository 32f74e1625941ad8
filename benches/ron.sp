* ron: VIN to VOUT of the enabled ols_limiter at 10 mA

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iibias vin ibias 2u
Iload vout vss 10m
Cdom vout vss {cdom}

.nodeset v(xdut.gate)=0.1

.control
op
let ron_ohm = (v(vin) - v(vout)) / 10m
echo "ron_ohm = $&ron_ohm"
.endc
.end
