CRADIG analog supply current in power-down with clk running, and over a frame
* The sequencer holds the channel in power-down for 20 us, then wakes it and runs one frame.

* INCLUDE
.include $ROOT/netlist/cradig.spice
.include $ROOT/netlist/cradig_channel.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/sequencer.spice

* STIMULUS
vrstn rst_n 0 pwl(0 0 0.625u 0 0.6252u {vdig})
vpdreq pd_req 0 pwl(0 {vdig} 20.125u {vdig} 20.1252u 0)
vstart start 0 pwl(0 0 30.125u 0 30.1252u {vdig} 36.125u {vdig} 36.1252u 0)
vlownoise lownoise 0 0
vvth vth_source 0 1.25
vlight light 0 1

* DUT
xdut iin vref vth col latched_gain clk rst rld az win smp pd vdda 0 cradig
xphotodiode iin 0 light photodiode

* CONTROL
.control
set wr_singlescale
set wr_vecnames
save v(rst) v(pd) i(vvdda)
tran 50n 88u
wrdata supply.txt v(rst) v(pd) i(vvdda)
.endc
