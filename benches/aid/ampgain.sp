* ampgain: open-loop gain of ols_ctrl from SNS to GATE, its offset and its bias currents

* The fields between @ signs are filled in by make ampgain.
.lib "@MODELS@" @PROCESS@
.include "@SPICE@/ols_ctrl.spice"
.temp @TEMP@

Vin vin 0 @VDD@
Ven en 0 @VDD@
Iibias vin ibias 2u
Xctrl vin 0 en ibias gate sns ref ols_ctrl

* REF at the limit's sense voltage below VIN, SNS swept about it, GATE unloaded
Vref vin ref 35m
Vsns vin sns 35m

Xstrip strip 0 0 sky130_fd_pr__res_high_po_0p35 l=@STRIP@
Vstrip 0 strip 1

.control
dc vsns -0.030 0.100 0.00005
let drive = v(vin) - v(ref)
let input = v(ref) - v(sns)
* over the swing of GATE at the limit, 0.5 V to 0.35 V under VIN
let headroom = v(vin) - 0.35 - v(gate)
meas dc low when v(gate) = 0.5
meas dc high when headroom = 0
meas dc top find v(gate) when headroom = 0
meas dc centre when v(gate) = 1.0
let gain_db = 20 * log10((top - 0.5) / abs(high - low))
let offset_mv = 1000 * (centre - 0.035)
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"

* bias currents with GATE at 1 V
alter vsns dc = $&centre
op
let tail_ua = 1e6 * @m.xctrl.xmbt.msky130_fd_pr__nfet_01v8[id]
let fold_ua = 1e6 * @m.xctrl.xmfa.msky130_fd_pr__pfet_01v8[id]
let mirror_ua = 1e6 * @m.xctrl.xm3.msky130_fd_pr__nfet_01v8[id]
let iq_ua = -1e6 * i(vin)
echo "tail_ua = $&tail_ua"
echo "fold_ua = $&fold_ua"
echo "mirror_ua = $&mirror_ua"
echo "supply_ua = $&iq_ua"

* Split & Filter devices, and one strip of RF on its own
let gm1_us = 1e6 * @m.xctrl.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm2_us = 1e6 * @m.xctrl.xm2.msky130_fd_pr__nfet_01v8[gm]
let strip_kohm = -1 / i(vstrip) / 1000
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "strip_kohm = $&strip_kohm"
.endc
.end
