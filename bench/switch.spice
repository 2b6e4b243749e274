CRADIG S2 and reset-only load switch on-resistance over the output range

* SUPPLIES
vvdda vdda 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 1k
xbias vdda 0 pd nb pb cradig_bias

* STIMULUS
vvref vref 0 0.75
vvg vg 0 0.75
vvth vth_source 0 1.25
rvth vth_source vth 1k
vclk clk_source 0 0
rclk clk_source clk 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vaz az_source 0 0
raz az_source az 1k
vwin win_source 0 {vdig}
rwin win_source win 1k
vvout vout 0 0.75
vrld rld_source 0 {vdig}
rrld rld_source rld 1k

* GAIN LATCH
* The latch is bistable at a DC operating point, so low gain is set by .nodeset and held for
* DC through 1e12 H from the rail. The nodes are named as the extracted core labels them.
vlatch_high latch_high 0 {vdd}
.nodeset v(xdut.xswitches_low_gain)={vdd} v(xdut.xswitches_high_gain)=0
lhold latch_high xdut.xswitches_low_gain 1e12

* DUT
* S2 joins plate B of the bank to vout. The probe current flows into plate B and out through S2.
xdut vg vout vref vth clk rst az win pd latched_gain vdda 0 nb cradig_core
iprobe 0 xdut.plate_b 1u

* The reset-only load's switch, held on as in a low-noise frame, with its own probe current.
xload vout rld vdda 0 cradig_load
iprobe_load 0 xload.reset_load 1u

* LOADS
cgain latched_gain 0 5f

* CONTROL
.csparam vdig_level={vdig}
.control
save v(vout) v(xdut.plate_b) v(xload.reset_load) v(xdut.xswitches_low_gain) v(xdut.xswitches_high_gain)
dc vvout 0.75 1.35 0.01
let low_gain_min = vecmin(v(xdut.xswitches_low_gain))
let high_gain_max = vecmax(v(xdut.xswitches_high_gain))
if low_gain_min < vdig_level - 0.1 or high_gain_max > 0.1
  echo "error: the gain latch is not held at low gain over the sweep"
else
  let s2_ron_kohm = (v(xdut.plate_b) - v(vout)) / 1e-6 / 1e3
  let s2_ron_max_kohm = vecmax(s2_ron_kohm)
  echo "s2_ron_max_kohm = $&s2_ron_max_kohm"
end
let load_ron_kohm = (v(xload.reset_load) - v(vout)) / 1e-6 / 1e3
let load_ron_max_kohm = vecmax(load_ron_kohm)
echo "load_ron_max_kohm = $&load_ron_max_kohm"
.endc
.end
