* ron: VIN to VOUT of ols_power at 10 mA with GATE held at VSS

Xdut vin vout vss gate sns ref ols_power
Vin vin 0 {vdd}
Vss vss 0 0
Vgate gate vss 0
Iload vout vss 10m
Cdom vout vss {cdom}

.control
op
let ron_ohm = (v(vin) - v(vout)) / 10m
echo "ron_ohm = $&ron_ohm"
.endc
.end
