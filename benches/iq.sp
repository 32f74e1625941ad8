* iq: supply current enabled with no load, disabled, and with IBIAS absent

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Iibias vin ibias 2u
Cdom vout vss {cdom}

* EN from a divider, so alter can take it to either rail
Rup vin en 1
Rdown en vss 1e12

.control
op
let iq_ua = -1e6 * i(vin)
echo "iq_ua = $&iq_ua"

alter rup = 1e12
alter rdown = 1
op
let ioff_ua = -1e6 * i(vin)
echo "ioff_ua = $&ioff_ua"

alter rup = 1
alter rdown = 1e12
alter iibias dc = 0
op
let inobias_ua = -1e6 * i(vin)
echo "inobias_ua = $&inobias_ua"
.endc
.end
