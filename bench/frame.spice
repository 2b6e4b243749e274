CRADIG whole channel from power-down, dark and lit frames at each gain
* Frames back to back: dark high gain, dark low gain (vth below vref), 0.5 nA high gain,
* then 20 nA low gain. The held sample's drift between frames is taken by the S/H bench.

* INCLUDE
.include $ROOT/netlist/cradig.spice
.include $ROOT/netlist/cradig_channel.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/sequencer.spice

* STIMULUS
* Frame starts on rising clk edges; inputs change half a cycle away from them.
.param e1=16.25u e2=68.75u e3=121.25u e4=173.75u
vrstn rst_n 0 pwl(0 0 0.625u 0 0.6252u {vdig})
vpdreq pd_req 0 pwl(0 {vdig} 2.125u {vdig} 2.1252u 0)
vstart start 0 pwl(0 0 {e1-125n} 0 {e1-124.8n} {vdig} {e1+125n} {vdig} {e1+125.2n} 0
+ {e2-125n} 0 {e2-124.8n} {vdig} {e2+125n} {vdig} {e2+125.2n} 0
+ {e3-125n} 0 {e3-124.8n} {vdig} {e3+125n} {vdig} {e3+125.2n} 0
+ {e4-125n} 0 {e4-124.8n} {vdig} {e4+125n} {vdig} {e4+125.2n} 0)
vvth vth_source 0 pwl(0 1.25 {e2+100n} 1.25 {e2+110n} 0.6 {e3+100n} 0.6 {e3+110n} 1.25)
vlight light 0 pwl(0 0 {e3+250n} 0 {e3+260n} 0.5 {e4+250n} 0.5 {e4+260n} 20)

* DUT
xdut iin vref vth col latched_gain clk rst rld az win smp pd vdda 0 cradig
xphotodiode iin 0 light photodiode

* CONTROL
* The sequencer's XSPICE devices make ngspice cut trtol to 1. xtrtol sets it to twice the default,
* as in the transfer bench's frames.
.control
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(col) v(smp) v(rst) v(gain) v(light) v(xdut.xchannel.vout) v(latched_gain)
tran 50n 229u
wrdata frame.txt v(col) v(smp) v(rst) v(gain) v(light) v(xdut.xchannel.vout) v(latched_gain)
.endc
