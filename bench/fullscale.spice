CRADIG full scale at each gain from single frames
* A 2 nA frame finds the charge at which the gain bit sets. A 55 nA frame runs low gain
* past its linear range to find the largest charge within 1% of low-gain full scale.

* INCLUDE
.include $ROOT/netlist/cradig.spice
.include $ROOT/netlist/cradig_channel.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/frame_controls.spice

* STIMULUS
vvth vth_source 0 1.25
vlight light 0 2

* DUT
xdut iin vref vth col latched_gain clk rst rld az win smp pd vdda 0 cradig
xphotodiode iin 0 light photodiode

* CONTROL
.control
set wr_singlescale
set wr_vecnames
save v(rst) v(clk) v(light) v(latched_gain) v(xdut.xchannel.vout)
tran 50n 50.5u
wrdata fullscale_hg.txt v(rst) v(clk) v(light) v(latched_gain) v(xdut.xchannel.vout)
alter vlight dc=55
tran 50n 50.5u
wrdata fullscale_lg.txt v(rst) v(clk) v(light) v(latched_gain) v(xdut.xchannel.vout)
.endc
