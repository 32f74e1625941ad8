* limit: settled current into rsc, solved from the fully-on state

Xdut vin vout vss en ibias sns ref ols_limiter
Vin vin 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iibias vin ibias 2u
Vload vout load 0
Rsc load vss {rsc}
Cdom vout vss {cdom}

* Newton's starting point: the control half as the schematic solves it at tt,
* with VIN-referred nodes given from vdd. Without it ngspice falls into gmin
* stepping on the extracted netlist, which takes minutes.
.option itl1=1000
.nodeset v(xdut.xctrl_b0)=0.27 v(xdut.xctrl_ir)=0.28 v(xdut.xctrl_nc)=0.99 v(xdut.xctrl_nr)=0.99
+ v(xdut.xctrl_pb)={vdd-1.12} v(xdut.xctrl_pc)={vdd-1.27} v(xdut.xctrl_tail)={vdd-0.76}
+ v(xdut.xctrl_fa)={vdd-0.18} v(xdut.xctrl_fb)={vdd-0.18} v(xdut.xctrl_m1)=0.55 v(xdut.xctrl_m2g)=0.55
+ v(xdut.xctrl_md)=0.24 v(xdut.xctrl_m3d)=0.25 v(xdut.xctrl_r1)=0.5 v(xdut.xctrl_rep)=0.5
+ v(xdut.xctrl_vc)=0.99 v(xdut.xctrl_bpn)=0 v(xdut.xctrl_dn)=0 v(xdut.xctrl_rd)=0 v(xdut.xctrl_rdc)=0
+ v(xdut.xctrl_enable)={vdd} v(xdut.xctrl_enb)=0 v(xdut.xctrl_rdy)={vdd} v(xdut.xctrl_rdyb)=0
+ v(xdut.xctrl_x)={vdd} v(xdut.xctrl_conn)={vdd} v(xdut.xctrl_connb)=0 v(xdut.xctrl_rel)=0
+ v(xdut.xctrl_relb)={vdd} v(xdut.xctrl_hold)=0 v(xdut.xctrl_holdb)={vdd}

* GATE starts near VSS, so a fully-on solution would be found if there were one
.nodeset v(xdut.gate)=0.1 v(xdut.xctrl_aout)=0.1

.control
op
let ilim_ma = 1000 * i(vload)
echo "ilim_ma = $&ilim_ma"
.endc
.end
