* limit: settled current into rsc

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iibias vin ibias 2u
Vload vout load 0
Rsc load vss {rsc}
Cdom vout vss {cdom}

* Newton's starting point: the control half at the limit into the locked
* 0.1 ohm (state 3) or 25 ohm (state 4), as the schematic solves it at the
* corner. signoff runs ngspice in HSPICE compatibility (ngbehavior hsa), where
* a dc sweep from the fully-on state fell into gmin stepping at every point
* past the bend into the limit, and an operating point from GATE near VSS fell
* into gmin and source stepping at most corners.
.param state={rsc < 1 ? 3 : 4}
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
let ilim_ma = 1000 * i(vload)
echo "ilim_ma = $&ilim_ma"
.endc
.end
