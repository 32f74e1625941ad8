* sensecopy: extracted ols_power held at its limit by an ideal amplifier, one corner

* The fields between @ signs are filled in by orglimitsizer.sensecopy.
@MODELS@
.include "@NETLIST@"
.temp @TEMP@

Vin vin 0 @VDD@
Vss vss 0 0
Xdut vin vout vss gate sns ref ols_power

* limit reference
Iref ref vss 2u

* hard short with the domain's decoupling
Rload vout vss @RLOAD@
Cdom vout vss @CDOM@

* ideal amplifier
* A higher GATE turns MP off, so the amplifier takes REF - SNS. The gain is
* high enough that its offset is a small fraction of a percent, and the runner
* removes what is left from the printed GATE. The output is not clipped to the
* rails, because a clipped source stalls Newton at ss_cold and ngspice then
* falls back to gmin stepping (about a minute). The runner rejects a GATE
* outside the rails instead.
.param gain = @GAIN@
Bamp gate vss v = v(vin)/2 + gain*(v(ref) - v(sns))

* The default reltol lets the operating point stop 1.8 mV from where it is
* going on nodes at VIN, which is several percent of the 43 mV sense voltage.
.option reltol=1e-6 vntol=1e-9

* Start near the answer, because gmin stepping on this netlist takes minutes.
.nodeset v(gate)=@GATE@ v(sns)=@SENSE@ v(ref)=@SENSE@ v(vout)=@VOUT@

.control
op

let load_ma = v(vout) / @RLOAD@ * 1000
let vin_v = v(vin)
let gate_v = v(gate)
let sense_mv = (v(vin) - v(sns)) * 1000
let ref_mv = (v(vin) - v(ref)) * 1000
echo "load_ma = $&load_ma"
echo "vin_v = $&vin_v"
echo "gate_v = $&gate_v"
echo "sense_mv = $&sense_mv"
echo "ref_mv = $&ref_mv"

* every node voltage, for orglimitsizer.sensepath
set filetype=ascii
write @RAW@ all

rusage all
.endc

.end
