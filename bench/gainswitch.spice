CRADIG gain switch in the integrator loop

* INCLUDE
.include $ROOT/bench/photodiode.spice
.include $ROOT/netlist/cradig_capbank.spice
.include $ROOT/netlist/cradig_switches.spice

* SUPPLIES
vvdda vdda 0 {vdd}
vvref vref_source 0 0.75
rvref vref_source vref 500
cvref vref 0 20p

* STIMULUS
* Reset with az in cycles 2 to 5, integration from cycle 8, and a forced comparator decision
* on the falling clk edge 10 us into the window, with 5 nA of photocurrent throughout.
.param t_switch=12.125u
vrst rst_source 0 pwl(0 {vdig} 2u {vdig} 2.0002u 0)
vaz az_source 0 pwl(0 0 0.5u 0 0.5002u {vdig} 1.5u {vdig} 1.5002u 0)
vwin win_source 0 pwl(0 0 2u 0 2.0002u {vdig})
vcmp cmp_source 0 pwl(0 0 {t_switch} 0 {t_switch+0.2n} {vdig})
vpd pd_source 0 0
rrst rst_source rst 1k
raz az_source az 1k
rwin win_source win 1k
rcmp cmp_source cmp 1k
rpd pd_source pd 1k
vlight light 0 5

* DUT
xbias vdda 0 pd nb pb cradig_bias
xota vref vg vout vdda 0 nb pb cradig_ota
xbank vg vout plate_a plate_b 0 cradig_capbank
xswitches vg vout vref plate_a plate_b cmp rst az win pd latched_gain vdda 0 cradig_switches
xphotodiode vg 0 light photodiode

* LOADS
* The reset-only load stays released, and 150 fF stands for the comparator input.
xload vout 0 vdda 0 cradig_load
ccomparator vout 0 150f

* CONTROL
* The settled low-gain ramp is extrapolated back to the switch from two points 4 and 10 us after it.
* t_switch must equal the .param of the same name.
.control
save v(vout) v(vg) v(vref)
tran 5n 22.2u 0 20n
let t_switch = 12.125e-6
let t_early = t_switch + 4e-6
let t_late = t_switch + 10e-6
meas tran vref_level find v(vref) at=$&t_switch
meas tran vout_before find v(vout) at=$&t_switch
meas tran vg_before find v(vg) at=$&t_switch
meas tran vout_early find v(vout) at=$&t_early
meas tran vout_late find v(vout) at=$&t_late
meas tran vg_peak max v(vg) from=$&t_switch to=$&t_late
meas tran vg_lowest min v(vg) from=0.1e-6 to=$&t_late
let vout_extrapolated = vout_early - (vout_late - vout_early) * 4 / 6
let step_ratio = (vout_before - vref_level) / (vout_extrapolated - vref_level)
let vg_kick_mv = (vg_peak - vg_before) * 1e3
let vg_min_v = vg_lowest
echo "step_ratio = $&step_ratio"
echo "vg_kick_mv = $&vg_kick_mv"
echo "vg_min_v = $&vg_min_v"
.endc
.end
