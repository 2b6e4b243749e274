CRADIG wake-up from power-down under light, frames from ready against a settled frame
* 30 nA of light falls on the photodiode through power-down; vg must stay near vref.
* From the power-down release the light is 1 nA and two frames run back to back, the second
* taken as settled (it read within 1 nV of a third frame on commit 0259b98).

* INCLUDE
.include $ROOT/netlist/cradig.spice
.include $ROOT/netlist/cradig_channel.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/sequencer.spice

* STIMULUS
.param release=20.125u
vrstn rst_n 0 pwl(0 0 0.625u 0 0.6252u {vdig})
vpdreq pd_req 0 pwl(0 {vdig} {release} {vdig} {release+0.2n} 0)
vstart start 0 {vdig}
vlownoise lownoise 0 0
vvth vth_source 0 1.25
vlight light 0 pwl(0 30 {release} 30 {release+10n} 1)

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
save v(col) v(smp) v(rst) v(gain) v(light) v(iin) v(vref) v(pd_req)
tran 50n 140u
wrdata wakeup.txt v(col) v(smp) v(rst) v(gain) v(light) v(iin) v(vref) v(pd_req)
.endc
