CRADIG core alone: charge moved by one output step at low gain against high gain

* INCLUDE
.include $ROOT/netlist/cradig_bias.spice

* Steps of 0.2 V over the same vout range at each gain, the gain switch between them.
* The measure windows in CONTROL follow hg_step and lg_step.
.param step_low=1.0 step_high=1.2 above=1.35 hg_step=1.2u lg_step=3.2u

* SUPPLIES
vvdda vdda 0 {vdd}
xbias vdda 0 pd nb pb cradig_bias

* STIMULUS
* The summing node is held at vref, as the OTA holds it, and its source current is the charge
* that the feedback network takes.
vvg vg_source 0 0.75
rvg vg_source vg 100
vvref vref_source 0 0.75
rvref vref_source vref 100
vvth vth_source 0 1.25
rvth vth_source vth 1k
vvout vout_source 0 pwl(0 {step_low} {hg_step} {step_low} {hg_step+20n} {step_high}
+ 2.1u {step_high} 2.12u {above} 2.8u {above} 2.82u {step_low}
+ {lg_step} {step_low} {lg_step+20n} {step_high})
rvout vout_source vout 1k
vclk clk_source 0 pulse(0 {vdig} 0 0.15n 0.15n 124.85n 250n)
rclk clk_source clk 1k
vaz az_source 0 pwl(0 0 250.4n 0 250.5n {vdig} 750.4n {vdig} 750.5n 0)
raz az_source az 1k
vwin win_source 0 pwl(0 0 2000.4n 0 2000.5n {vdig} 2750.4n {vdig} 2750.5n 0)
rwin win_source win 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* DUT
xdut vg vout vref vth clk rst az win pd latched_gain vdda 0 nb cradig_core

* LOADS
cgain latched_gain 0 5f

* CONTROL
.tran 1n 4u
.control
save i(vvg) v(latched_gain) v(vout) v(vdda)
run
meas tran q_hg integ i(vvg) from=1.1u to=1.9u
meas tran q_lg integ i(vvg) from=3.1u to=3.9u
meas tran gain_hg find v(latched_gain) at=1.2u
meas tran rail find v(vdda) at=1.2u
meas tran gain_lg find v(latched_gain) at=3.2u
let q_hg_fc = 1e15*q_hg
let q_lg_fc = 1e15*q_lg
let ratio = q_lg/q_hg
echo "q_hg_fc = $&q_hg_fc"
echo "q_lg_fc = $&q_lg_fc"
if gain_hg < 0.5*rail & gain_lg > 0.5*rail
  echo "ratio = $&ratio"
else
  echo "gain latch wrong: latched_gain $&gain_hg V before the switch, $&gain_lg V after"
end
.endc
.end
