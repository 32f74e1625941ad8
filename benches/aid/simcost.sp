* simcost: extracted ols_power in an ideal current-limit loop, for the cost of simulating it

* The fields between @ signs are filled in by orglimitsizer.simcost.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 27

Vin vin 0 1.8
Vss vss 0 0
Xdut vin vout vss gate sns ref ols_power

* limit reference
Iref ref vss pwl(0 0 1u 0 3u 2u)

* shorted domain
Rload vout load 0.1
Lload load vss 20u
Cdom vout vss 100p

* ideal amplifier
* A higher GATE turns MP off, so the amplifier takes REF - SNS. With A = 300
* the loop gain at the limit is about 50, and 500 pF on GATE puts the unity
* crossing near 160 kHz, well below the 3.6 MHz of the short's 20 uH with cdom.
* A larger capacitor slows the gate's slew from where IREF = 0 left it, so the
* current would not settle within 40 us.
.param gain = 300
Bamp amp vss v = min(max(v(vin)/2 + gain*(v(ref) - v(sns)), 0), v(vin))
Ramp amp gate 100k
Cgate gate vin 500p

.control
set noinit

* A run that needs more time points than this stops early and is reported
* as failed, so a runaway step size cannot hold the machine for hours.
stop after @POINTS@
tran 20n @STOP@

let tran_end = time[length(time) - 1]
echo "tran_end = $&tran_end"

* settled load current over the last 2 us, and the peak for overshoot
meas tran load_mean avg i(lload) from=@SETTLE@ to=@STOP@
meas tran load_pp pp i(lload) from=@SETTLE@ to=@STOP@
meas tran load_peak max i(lload)
let load_ma = load_mean * 1000
let load_ripple_ma = load_pp * 1000
let load_peak_ma = load_peak * 1000
echo "load_ma = $&load_ma"
echo "load_ripple_ma = $&load_ripple_ma"
echo "load_peak_ma = $&load_peak_ma"

rusage all
.endc

.end
