* powerup: VIN, IBIAS and EN arriving, leaving and dropping out, one case a run

* Cases (the parameter case, from the rows' at in the sign-off or from make powerup):
*  1-6    arrive in order 1-6 into rhard directly, leave in the same order
*  7-12   arrive in order 1-6 into rhard through 20 uH, leave in order 4-6, 1-3
*  13-15  IBIAS out for 5, 15 and 40 us while the limit holds rhard through 20 uH
*  16-18  the same while the switch carries 90 ohm through 20 uH fully on
*  19     180 ohm, IBIAS out for 5 us, and 10 us after it is back a 25 ohm
*         overload lands on the switched-on block
*  20     EN high, then VIN and IBIAS, into rhard through 20 uH (sign-off)
*  21     case 13 started from the limit holding the short (sign-off)
*  22     case 19 started from the switch fully on into 180 ohm (sign-off)
* Orders of VIN, IBIAS and EN: 1 VIN IBIAS EN, 2 VIN EN IBIAS, 3 IBIAS VIN EN,
* 4 IBIAS EN VIN, 5 EN VIN IBIAS, 6 EN IBIAS VIN, 15 us apart. VIN ramps over
* 10 us, IBIAS steps in 0.1 us and EN in 10 ns. Cases 13 to 19 bring VIN up
* from 1 to 11 us, IBIAS at 12 us and EN at 13 us, and take IBIAS out at 75 us.

* The two extracted halves side by side, as in turnoff_offset
Xpower vin vout vss gate sns ref ols_power
Xctrl vin vss en ibias gate sns ref ols_ctrl
Vss vss 0 0
Vin vin 0 pwl(0 {vin0} {tvu} {vin0} {tvu + 10u} {vdd} {tvd} {vdd} {tvd + 10u} 0)
Iibias vin ibias pwl(0 {ib0} {tiu} {ib0} {tiu + 0.1u} 2u {tdrop} 2u {tdrop + 0.1u} {idrop}
+ {tdrop + dur} {idrop} {tdrop + dur + 0.1u} 2u {tid} 2u {tid + 0.1u} 0)
Ven en 0 pwl(0 {en0} {teu} {en0} {teu + 10n} {vdd} {ted} {vdd} {ted + 10n} 0)
Rload vout load {rl}
Lload load vss {ll}
Cdom vout vss {cdom}

* 25 ohm overload of cases 19 and 22
Vland land 0 pwl(0 0 {toverload} 0 {toverload + 10n} 1)
Voverload vout overload 0
Boverload overload vss i=v(overload) * v(land) / 25

* Case timing. A time of 1 s means never within the run.
.param gap=15u
.func pick(i, a, b, c, d, e, f) {i == 0 ? a : i == 1 ? b : i == 2 ? c : i == 3 ? d : i == 4 ? e : f}
.param order={case <= 6 ? case - 1 : case - 7}
.param leave={case <= 6 ? order : order + 3 - 6 * floor((order + 3) / 6)}
.param saved={case >= 21}
.param vin0={saved ? vdd : 0}
.param ib0={saved ? 2u : 0}
.param en0={saved ? vdd : 0}
.param tvu={case <= 12 ? 1u + pick(order, 0, 0, 1, 2, 1, 2) * gap : saved ? 0.2u : 1u}
.param tiu={case <= 12 ? 1u + pick(order, 1, 2, 0, 0, 2, 1) * gap : saved ? 0.2u : 12u}
.param teu={case <= 12 ? 1u + pick(order, 2, 1, 2, 1, 0, 0) * gap : case == 20 ? 0.5u : saved ? 0.2u : 13u}
.param tvd={case <= 12 ? 110u + pick(leave, 0, 0, 1, 2, 1, 2) * gap : 1}
.param tid={case <= 12 ? 110u + pick(leave, 1, 2, 0, 0, 2, 1) * gap : 1}
.param dropped={case >= 13 && case != 20}
.param tdrop={dropped ? (saved ? 0.5u : 75u) : tid - 3u}
.param within={case - 13}
.param dur={case >= 13 && case <= 18 ? 1u * pick(within, 5, 15, 40, 5, 15, 40) : dropped ? 5u : 1u}
.param idrop={dropped ? 0 : 2u}
.param tback={tdrop + dur + 0.1u}
.param toverload={case == 19 || case == 22 ? tback + 10u : 1}
.param tcheck={case == 19 || case == 22 ? toverload + 50u : tback + 55u}
.param ted={case <= 12 ? 110u + pick(leave, 2, 1, 2, 1, 0, 0) * gap : case <= 19 ? tcheck + 5u : 1}
.param rl={case >= 16 && case <= 18 ? 90 : case == 19 || case == 22 ? 180 : 0.1}
.param ll={case <= 6 || case == 19 || case == 22 ? 1p : 20u}
.param tstop={case <= 12 ? 200u : case <= 19 ? ted + 60u : case == 20 ? 70u : tcheck}

* the same, for the measures
.csparam kase={case}
.csparam tvu={tvu}
.csparam tiu={tiu}
.csparam teu={teu}
.csparam tvd={tvd}
.csparam tid={tid}
.csparam ted={ted}
.csparam tdrop={tdrop}
.csparam tback={tback}
.csparam toverload={toverload}
.csparam tcheck={tcheck}
.csparam tstop={tstop}
.csparam rl={rl}

* Newton's starting point for the cases that start with the supply up: at the
* limit into 0.1 ohm (state 3) or fully on (state 0), as the schematic solves
* it at the corner, named for the halves
.param state={case == 21 ? 3 : 0}
.include nodesets_halves.inc

* Gear integration with steps of at most 200 ns, as in the short bench; with steps of
* at most 500 ns the turn-off after a 5 us dropout read -0.80 V at tt_cold (case 13),
* where with 200 ns it stays above the -0.36 V of the bias loss before it
.options method=gear

.control
* No transient fallback for the saved operating points: ngspice 45 would
* otherwise start from the end of a transient from zero and report it as the
* operating point. Gmin and source stepping stay allowed.
optran 1 1 1 0 1u 0
* The saved operating points follow the corner's temperature (see
* nodesets_halves.inc). The other cases start with every source at zero, where
* the nodesets sent Newton into gmin stepping, so they skip the operating point.
let temp_c = $temp
if kase >= 21 and temp_c <> 27
  alterparam tcorner = $temp
  reset
end
if kase >= 21
  tran 200n $&tstop
else
  tran 200n $&tstop uic
end
let iout = 1000 * (i(lload) + i(voverload))
wrdata powerup_wave.txt iout v(vout) v(gate) v(vin)
let band_low = 42.5
let band_high = 57.5
let ok = 1

* Measures carry names of their own: signoff reads every "name = value" line
* of the log, and a figure must not be printed before the deck has decided it.
* Arrivals: held at the limit before anything leaves (or at the end, case 20),
* settled if the current moved less than 1% over the 4 us before.
if kase <= 12 or kase = 20
  let tfirst = tvu
  if tiu < tfirst
    let tfirst = tiu
  end
  if teu < tfirst
    let tfirst = teu
  end
  let tend = tstop
  if tvd < tend
    let tend = tvd
  end
  if tid < tend
    let tend = tid
  end
  if ted < tend
    let tend = ted
  end
  let t1 = tend - 2u
  let t2 = tend - 6u
  let t3 = tend - 4u
  meas tran peak max iout from=$&tfirst to=$&tend
  meas tran held avg iout from=$&t1 to=$&tend
  meas tran earlier avg iout from=$&t2 to=$&t3
  let drift = abs(held - earlier) / (abs(held) + 1e-6)
  echo "powerup case $&kase: peak $&peak mA, held $&held mA, moved $&drift of itself"
  if held >= band_low and held <= band_high and drift < 0.01
    let overshoot_pct = 100 * (peak / held - 1)
    echo "overshoot_pct = $&overshoot_pct"
  else
    let ok = 0
    echo "powerup case $&kase: not held at the limit before anything left"
  end
  let tlow = tend
end

* Long dropouts: before IBIAS leaves, held at the limit into the short or
* carrying the load fully on
if kase >= 13 and kase <= 19
  let t1 = tdrop - 2u
  let t2 = tdrop - 6u
  let t3 = tdrop - 4u
  meas tran before avg iout from=$&t1 to=$&tdrop
  meas tran earlier avg iout from=$&t2 to=$&t3
  let drift = abs(before - earlier) / (abs(before) + 1e-6)
  echo "powerup case $&kase: $&before mA before IBIAS left, moved $&drift of itself"
  if kase <= 15
    if before < band_low or before > band_high or drift >= 0.01
      let ok = 0
      echo "powerup case $&kase: not held at the limit before IBIAS left"
    end
  else
    meas tran vbefore find v(vin) at=$&tdrop
    let full = 1000 * vbefore / rl
    if before < 0.93 * full or before > full
      let ok = 0
      echo "powerup case $&kase: not fully on before IBIAS left, against $&full mA"
    end
  end
end

* Dropouts: 55 us after IBIAS is back, regulating at the limit into the short,
* or carrying 90 ohm fully on
if (kase >= 13 and kase <= 18) or kase = 21
  let t1 = tcheck - 2u
  let t2 = tcheck - 6u
  let t3 = tcheck - 4u
  meas tran back avg iout from=$&t1 to=$&tcheck
  meas tran earlier avg iout from=$&t2 to=$&t3
  let drift = abs(back - earlier) / (abs(back) + 1e-6)
  echo "powerup case $&kase: $&back mA 55 us after IBIAS is back, moved $&drift of itself"
  if kase >= 16 and kase <= 18
    meas tran vback find v(vin) at=$&tcheck
    let full = 1000 * vback / 90
    if back < 0.93 * full or back > full
      let ok = 0
      echo "powerup case $&kase: not fully on, against $&full mA"
    end
  else
    if back < band_low or back > band_high or drift >= 0.01
      let ok = 0
      echo "powerup case $&kase: not regulating at the limit"
    end
  end
  let tlow = tdrop
end

* Overload after a dropout: the limit 50 us after the 25 ohm lands, if settled
if kase = 19 or kase = 22
  let t1 = tcheck - 2u
  let t2 = tcheck - 6u
  let t3 = tcheck - 4u
  meas tran overpeak max iout from=$&toverload to=$&tcheck
  meas tran limited avg iout from=$&t1 to=$&tcheck
  meas tran earlier avg iout from=$&t2 to=$&t3
  let drift = abs(limited - earlier) / (abs(limited) + 1e-6)
  echo "powerup case $&kase: peak $&overpeak mA after the overload, $&limited mA 50 us after, moved $&drift of itself"
  if drift < 0.01
    echo "ilim_ma = $&limited"
  end
  if limited < band_low or limited > band_high or drift >= 0.01
    let ok = 0
    echo "powerup case $&kase: not regulating at the limit"
  end
  let tlow = tdrop
end

* Cases 1 to 19 end with EN low: off, with VIN gone or with GATE within 50 mV
* of VIN and under 2 mA (MP's own leakage with its gate at VIN is 0.73 mA at
* ff_hot on the schematic)
if kase <= 19
  let t1 = tstop - 2u
  meas tran iend avg iout from=$&t1 to=$&tstop
  meas tran gate_end min v(gate) from=$&t1 to=$&tstop
  meas tran vin_end min v(vin) from=$&t1 to=$&tstop
  let under = vin_end - gate_end
  echo "powerup case $&kase: $&iend mA and GATE $&under V under VIN at the end"
  if vin_end > 0.5 and (abs(iend) >= 2 or under >= 0.05)
    let ok = 0
    echo "powerup case $&kase: not off at the end"
  end
end

* the lowest VOUT from the first departure or the dropout on, once the case
* has ended as it should
if kase <> 20 and kase <> 22
  meas tran lowest min v(vout) from=$&tlow to=$&tstop
  if ok = 1
    echo "vout_min_v = $&lowest"
  end
end
echo "end_ok = $&ok"
.endc
.end
