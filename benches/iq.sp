* iq: supply current enabled with no load, disabled, and with IBIAS absent

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Iibias vin ibias 2u
Cdom vout vss {cdom}

* Newton's starting point: the control half as the schematic solves it at tt,
* with VIN-referred nodes given from vdd. Without it ngspice falls into gmin
* stepping on the extracted netlist, which takes minutes.
.option itl1=1000
.nodeset v(xdut.xctrl_b0)=0.27 v(xdut.xctrl_ir)=0.28 v(xdut.xctrl_nc)=0.99 v(xdut.xctrl_nr)=0.99
+ v(xdut.xctrl_pb)={vdd-1.12} v(xdut.xctrl_pc)={vdd-1.27} v(xdut.xctrl_tail)={vdd-0.76}
+ v(xdut.xctrl_fa)={vdd-0.18} v(xdut.xctrl_fb)={vdd-0.18} v(xdut.xctrl_m1)=0.55 v(xdut.xctrl_m2g)=0.55
+ v(xdut.xctrl_md)=0.24 v(xdut.xctrl_m3d)=0.25 v(xdut.xctrl_r1)=0.5 v(xdut.xctrl_rep)=0.5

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
