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

* Newton's method alone: no gmin or source stepping. ngspice 45 also falls
* back to a transient from zero when those fail and reports its end as the
* operating point; only the optran command below turns that off, since an
* option of that name in the netlist is accepted and does nothing. A point
* Newton cannot solve then stops the run with an error. The option line stays
* through reset, and so does optran's choice.
.options gminsteps=0 srcsteps=0

.control
* Newton on, gmin and source steps off, transient step 0 (off)
optran 1 0 0 0 1u 0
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
