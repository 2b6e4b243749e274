CRADIG comparator offset after auto-zero

.param vth_level=1.25 vref_level=0.75
* Ramp of 0.1 mV a strobe within 2 mV of vth, 0.5 mV a strobe out to 6 mV
.param ramp_start=3u fine_start={ramp_start+2u} fine_end={fine_start+10u} ramp_end={fine_end+2u}

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
xbias vdda vssa pd nb pb cradig_bias

* STIMULUS
* Sequencer outputs follow the rising clk edge by 0.5 ns, as from a flip-flop.
vclk clk_source 0 pulse(0 {vdig} 0 0.2n 0.2n 124.8n 250n)
rclk clk_source clk 1k
vaz az_source 0 pwl(0 0 500.5n 0 500.7n {vdig} 1500.5n {vdig} 1500.7n 0)
raz az_source az 1k
vwin win_source 0 pwl(0 0 2000.5n 0 2000.7n {vdig})
rwin win_source win 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vvin vin_source 0 pwl(0 {vref_level} 2u {vref_level} {ramp_start} {vth_level-6m} {fine_start} {vth_level-2m}
+ {fine_end} {vth_level+2m} {ramp_end} {vth_level+6m})
rvin vin_source vin 1k
vvth vth_source 0 {vth_level}
rvth vth_source vth 1k
* The OTA holds the summing node at vref and the reset switch stays open.
vvref vref 0 {vref_level}
rvg vref vg 1k
vrst rst_source 0 0
rrst rst_source rst 1k

* DUT
* The whole core, so that the comparator's decision reaches latched_gain through its own
* wiring and the gain latch.
xdut vg vin vref vth clk rst az win pd latched_gain vdda vssa nb cradig_core

* LOADS
cgain latched_gain 0 5f

* CONTROL
.csparam ramp_start={ramp_start}
.tran 5n {ramp_end+0.2u}
.control
save v(vin) v(vth) v(latched_gain)
run
* The latches start in either state and are cleared by az.
meas tran set_time when v(latched_gain)=0.85 rise=1 from=1.6u
let strobe_time = 125n + 250n*floor((set_time - 125n)/250n)
meas tran vin_strobe find v(vin) at=$&strobe_time
meas tran vth_strobe find v(vth) at=$&strobe_time
if strobe_time > ramp_start
  let offset = 1000*(vin_strobe - vth_strobe)
  echo "offset_mv = $&offset"
else
  echo "comparator set before the ramp at $&strobe_time s"
end
.endc

.end
