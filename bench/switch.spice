CRADIG S2 on-resistance over the output range

* SUPPLIES
vvdda vdda 0 {vdd}
vvref vref 0 0.75

* STIMULUS
* cmp and win held high keep the gain latch set for the whole sweep.
vcmp cmp_source 0 {vdig}
vwin win_source 0 {vdig}
vrst rst_source 0 0
vaz az_source 0 0
vpd pd_source 0 0
rcmp cmp_source cmp 1k
rwin win_source win 1k
rrst rst_source rst 1k
raz az_source az 1k
rpd pd_source pd 1k
vvg vg 0 0.75
vvout vout 0 0.75
iprobe 0 pb 1u

* DUT
.include $ROOT/netlist/cradig_switches.spice
xswitches vg vout vref pa pb cmp rst az win pd latched_gain vdda 0 cradig_switches

* CONTROL
.control
save v(vout) v(pb)
dc vvout 0.75 1.35 0.01
let s2_ron_kohm = (v(pb) - v(vout)) / 1e-6 / 1e3
let s2_ron_max_kohm = vecmax(s2_ron_kohm)
echo "s2_ron_max_kohm = $&s2_ron_max_kohm"
.endc
.end
