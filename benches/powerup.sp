* powerup: VIN, IBIAS and EN arriving and leaving in every order, and IBIAS dropping out, case by case

* One ngspice process runs every case in sequence (alterparam case, reset):
*  1-6    arrive in order 1-6 into rhard directly, leave in the same order
*  7-12   arrive in order 1-6 into rhard through 20 uH, leave in order 4-6, 1-3
*  13-15  IBIAS out for 5, 15 and 40 us while the limit holds rhard through 20 uH
*  16-18  the same while the switch carries 90 ohm through 20 uH fully on
*  19     180 ohm, IBIAS out for 5 us, and 10 us after it is back a 25 ohm
*         overload lands on the switched-on block; held to the limit band
*         40 us after it lands
* Orders of VIN, IBIAS and EN: 1 VIN IBIAS EN, 2 VIN EN IBIAS, 3 IBIAS VIN EN,
* 4 IBIAS EN VIN, 5 EN VIN IBIAS, 6 EN IBIAS VIN. Arrivals and departures are
* 15 us apart; VIN ramps over 10 us, IBIAS steps in 0.1 us, EN in 10 ns. Cases
* 13 to 19 bring VIN up from 1 to 11 us, IBIAS at 12 us and EN at 13 us.
* Every case ends with EN low and checks that the switch is off; the cases
* into the hard short check that the limit was held before anything left, and
* the dropout cases that the switch regulates at the limit (hard short) or
* carries its load fully on (90 ohm) 40 us after IBIAS is back (finding 8:
* a sequence that leaves GATE undriven fails).

* The bench sets these per case from its .control section (alterparam, reset).
.param tvu=1u tiu=12u teu=13u tvd=1 tid=1 ted=1 tdrop=1 dur=1u idrop=2u toverload=1 rl=0.1 ll=1p

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 pwl(0 0 {tvu} 0 {tvu + 10u} {vdd} {tvd} {vdd} {tvd + 10u} 0)
Vss vss 0 0
Iibias vin ibias pwl(0 0 {tiu} 0 {tiu + 0.1u} 2u {tdrop} 2u {tdrop + 0.1u} {idrop} {tdrop + dur} {idrop} {tdrop + dur + 0.1u} 2u {tid} 2u {tid + 0.1u} 0)
Ven en 0 pwl(0 0 {teu} 0 {teu + 10n} {vdd} {ted} {vdd} {ted + 10n} 0)
Rload vout load {rl}
Lload load vss {ll}
Cdom vout vss {cdom}
* the 25 ohm overload of case 19, switched in by the bench
Voverload vout overload 0
Boverload overload vss i={time > toverload ? v(overload) / 25 : 0}

* Gear integration with steps of at most 200 ns, as in the short bench; with steps of
* at most 500 ns the turn-off after a 5 us dropout read -0.80 V at tt_cold (case 13),
* where with 200 ns it stays above the -0.36 V of the bias loss before it
.options method=gear

.control
* slot (0 to 2) of VIN, IBIAS and EN in each order
compose svin values 0 0 1 2 1 2
compose sib values 1 2 0 0 2 1
compose sen values 2 1 2 1 0 0
compose drops values 5 15 40 5 15 40 5
let gap = 15u
let worst_over = -100
let worst_vmin = 10
let stalled = 0
let ilim_low = 1000
let ilim_high = 0
let k = 1
while k <= 19
  if k <= 12
    * arrivals from 1 us and departures from 110 us, 15 us apart
    let order = k - 1
    if k > 6
      let order = k - 7
    end
    let leave = order
    if k > 6
      let leave = order + 3 - 6 * floor((order + 3) / 6)
    end
    let tvu = 1u + svin[order] * gap
    let tiu = 1u + sib[order] * gap
    let teu = 1u + sen[order] * gap
    let tvd = 110u + svin[leave] * gap
    let tid = 110u + sib[leave] * gap
    let ted = 110u + sen[leave] * gap
    * no dropout: the dropout's points sit just before IBIAS leaves, at 2 uA
    let tdrop = tid - 3u
    let dur = 1u
    let idrop = 2u
    let toverload = 1
    let rl = 0.1
    let ll = 1p
    if k > 6
      let ll = 20u
    end
  else
    * VIN from 1 to 11 us, IBIAS at 12 us, EN at 13 us, IBIAS out at 60 us
    let tvu = 1u
    let tiu = 12u
    let teu = 13u
    let tdrop = 60u
    let dur = drops[k - 13] * 1u
    let idrop = 0
    let toverload = 1
    let ted = tdrop + dur + 45u
    let rl = 0.1
    let ll = 20u
    if k >= 16
      let rl = 90
    end
    if k = 19
      let rl = 180
      let ll = 1p
      let toverload = tdrop + dur + 10u
      let ted = toverload + 45u
    end
    let tvd = 1
    let tid = 1
  end
  alterparam tvu = $&tvu
  alterparam tiu = $&tiu
  alterparam teu = $&teu
  alterparam tvd = $&tvd
  alterparam tid = $&tid
  alterparam ted = $&ted
  alterparam tdrop = $&tdrop
  alterparam dur = $&dur
  alterparam idrop = $&idrop
  alterparam toverload = $&toverload
  alterparam rl = $&rl
  alterparam ll = $&ll
  reset
  tran 200n 200u
  let il = 1000 * i(lload)
  let ib = 1000 * i(voverload)
  let iout = il + ib

  * before anything leaves: held at the limit into the hard short
  if k <= 12
    let tfirst = tvu
    if tiu < tfirst
      let tfirst = tiu
    end
    if teu < tfirst
      let tfirst = teu
    end
    let tend = tvd
    if tid < tend
      let tend = tid
    end
    if ted < tend
      let tend = ted
    end
    meas tran ipk max il from=$&tfirst to=$&tend
    let t1 = tend - 2u
    meas tran iset avg il from=$&t1 to=$&tend
    let t2 = tend - 6u
    let t3 = tend - 4u
    meas tran iearly avg il from=$&t2 to=$&t3
    let over = 100 * (ipk / iset - 1)
    let drift = abs(iset - iearly) / iset
    if iset < 42.5 or iset > 57.5 or drift > 0.01
      let stalled = stalled + 1
      echo "powerup case $&k: $&iset mA (moved $&drift) before anything left: not held at the limit"
    end
    if over > worst_over
      let worst_over = over
    end
    echo "powerup case $&k: peak $&ipk mA over $&iset mA held: $&over %"
    let toff = tend
  else
    * 40 us after IBIAS is back: at the limit, or carrying 90 ohm fully on
    let tcheck = tdrop + dur + 40u
    let t1 = tcheck - 2u
    meas tran iback avg iout from=$&t1 to=$&tcheck
    if k = 19
      * settled 40 us after the overload lands; the peak before, for the record
      let t4 = toverload + 40u
      let t5 = t4 - 2u
      meas tran iover avg iout from=$&t5 to=$&t4
      meas tran ioverpeak max iout from=$&toverload to=$&t4
      echo "powerup case 19: $&ioverpeak mA at most after the overload landed, $&iover mA 40 us after"
      if iover < ilim_low
        let ilim_low = iover
      end
      if iover > ilim_high
        let ilim_high = iover
      end
    end
    if k <= 15
      if iback < 42.5 or iback > 57.5
        let stalled = stalled + 1
        echo "powerup case $&k: $&iback mA after IBIAS came back: not at the limit"
      end
    end
    if k >= 16 and k <= 18
      * fully on: VIN over 90 ohm and MP's 2 to 3 ohm
      meas tran vback find v(vin) at=$&tcheck
      let ifull = 1000 * vback / 90
      if iback < 0.93 * ifull or iback > ifull
        let stalled = stalled + 1
        echo "powerup case $&k: $&iback mA after IBIAS came back, against $&ifull mA fully on: not fully on"
      end
    end
    let toff = tdrop
  end

  * from the first departure (or the dropout) on: the lowest VOUT, and off at the end
  meas tran vmin min v(vout) from=$&toff to=200u
  meas tran iend avg iout from=198u to=200u
  meas tran gend min v(xdut.gate) from=198u to=200u
  meas tran vend min v(vin) from=198u to=200u
  * off: VIN gone, or GATE within 50 mV of VIN with under 2 mA (MP's own leakage)
  let held = vend - gend
  if vend > 0.5
    if abs(iend) > 2 or held > 0.05
      let stalled = stalled + 1
      echo "powerup case $&k: $&iend mA and GATE $&held V under VIN at the end: not off"
    end
  end
  if vmin < worst_vmin
    let worst_vmin = vmin
  end
  echo "powerup case $&k: lowest VOUT $&vmin V from $&toff s, $&iend mA at the end"
  let k = k + 1
end
echo "overshoot_pct = $&worst_over"
echo "vout_min_v = $&worst_vmin"
echo "stalled = $&stalled"
echo "ilim_low_ma = $&ilim_low"
echo "ilim_high_ma = $&ilim_high"
.endc
.end
