* dropout: EN falls inside a 5 us IBIAS dropout while the limit holds the hard short through 20 uH

* A design aid, not a bench of the block. The fields between @ signs are
* filled in by make turnoff, one ngspice run per corner.
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.param vdd=@VDD@
.include "@SPICE@/ols_power.spice"
.include "@SPICE@/ols_ctrl.spice"
.include "@SPICE@/ols_limiter.spice"
Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Iibias vin ibias pwl(0 2u 30u 2u 30.1u 0 35u 0 35.1u 2u)
Ven en 0 pwl(0 0 1u 0 1.01u {vdd} 32u {vdd} 32.01u 0)
Rsc vout l1 0.1
Lsc l1 vss 20u
Cdom vout vss 100p
.control
tran 50n 120u
let il = i(lsc)*1000
meas tran ipk max il from=1u to=40u
meas tran iset avg il from=35u to=40u
meas tran vmin min v(vout) from=32u to=90u
let rr = v(xdut.xctrl.rd)/v(vin)
let rl = v(xdut.xctrl.rel)/v(vin)
let hh = v(xdut.xctrl.hold)/v(vin)
meas tran trd when rr=0.5 rise=1 from=32u
meas tran trel when rl=0.5 rise=1 from=32u
meas tran thold when hh=0.5 rise=1 from=32u
meas tran irel find il when rl=0.5 rise=1 from=32u
meas tran ihold find il when hh=0.5 rise=1 from=32u
meas tran iend find il at=119u
meas tran i50 find il at=50u
let tr = (trel-32u)*1e6
let th = (thold-32u)*1e6
echo "ipk = $&ipk"
echo "iset = $&iset"
echo "vmin = $&vmin"
echo "trel_us = $&tr"
echo "thold_us = $&th"
echo "irel = $&irel"
echo "ihold = $&ihold"
echo "iend = $&iend"
echo "i50 = $&i50"
.endc
.end
