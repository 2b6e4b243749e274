CRADIG whole channel from power-down, dark and lit frames at each gain in both modes
* Standard frames back to back: dark high gain, dark low gain (vth below vref), 0.5 nA high gain,
* then 20 nA low gain. Low-noise frames follow without a gap: 1.1 nA near high-gain full scale,
* two dark high-gain frames, a dark low-gain frame, 0.5 nA high gain and 20 nA low gain. The held
* sample's drift between frames is taken by the S/H bench.

* INCLUDE
.include $ROOT/netlist/cradig.spice
.include $ROOT/netlist/cradig_channel.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/sequencer.spice

* STIMULUS
* Frame starts on rising clk edges; inputs change half a cycle away from them. lownoise rises in
* the middle of the last standard frame, and start stays high through the low-noise frames so
* that each follows the last one's final cycle.
.param e1=16.25u e2=68.75u e3=121.25u e4=173.75u
.param e5=226u e6=280.25u e7=334.5u e8=388.75u e9=443u e10=497.25u
vrstn rst_n 0 pwl(0 0 0.625u 0 0.6252u {vdig})
vpdreq pd_req 0 pwl(0 {vdig} 2.125u {vdig} 2.1252u 0)
vstart start 0 pwl(0 0 {e1-125n} 0 {e1-124.8n} {vdig} {e1+125n} {vdig} {e1+125.2n} 0
+ {e2-125n} 0 {e2-124.8n} {vdig} {e2+125n} {vdig} {e2+125.2n} 0
+ {e3-125n} 0 {e3-124.8n} {vdig} {e3+125n} {vdig} {e3+125.2n} 0
+ {e4-125n} 0 {e4-124.8n} {vdig} {e4+125n} {vdig} {e4+125.2n} 0
+ {e5-125n} 0 {e5-124.8n} {vdig} {e10+125n} {vdig} {e10+125.2n} 0)
vlownoise lownoise 0 pwl(0 0 {e4+26.125u} 0 {e4+26.1252u} {vdig})
vvth vth_source 0 pwl(0 1.25 {e2+100n} 1.25 {e2+110n} 0.6 {e3+100n} 0.6 {e3+110n} 1.25
+ {e8+100n} 1.25 {e8+110n} 0.6 {e9+100n} 0.6 {e9+110n} 1.25)
vlight light 0 pwl(0 0 {e3+250n} 0 {e3+260n} 0.5 {e4+250n} 0.5 {e4+260n} 20
+ {e5+250n} 20 {e5+260n} 1.1 {e6+250n} 1.1 {e6+260n} 0 {e9+250n} 0 {e9+260n} 0.5
+ {e10+250n} 0.5 {e10+260n} 20)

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
save v(col) v(smp) v(rst) v(gain) v(light) v(xdut.xchannel.vout) v(latched_gain) v(rvalid)
tran 50n 554u
wrdata frame.txt v(col) v(smp) v(rst) v(gain) v(light) v(xdut.xchannel.vout) v(latched_gain) v(rvalid)
.endc
