CRADIG low-to-high gain ratio from charge packets
* Two packets at high gain, then a reset with vth below vref, so the first strobe
* forces low gain, and two packets at low gain. Each packet ends 2 us, over 10 ramp-lag
* time constants, before the column is read. The S/H tracks throughout.

* INCLUDE
.include $ROOT/netlist/cradig.spice
.include $ROOT/netlist/cradig_channel.spice
.include $ROOT/netlist/cradig_bias.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/supplies.spice

* CONTROLS
.param tq=0.4n te=0.1n
vpd pd_drive 0 0
vrst rst_drive 0 pwl(0 {vdig} {2u+tq} {vdig} {2u+tq+te} 0 {10u+tq} 0 {10u+tq+te} {vdig} {12u+tq} {vdig} {12u+tq+te} 0)
vrld rld_drive 0 pwl(0 {vdig} {2.25u+tq} {vdig} {2.25u+tq+te} 0 {10u+tq} 0 {10u+tq+te} {vdig} {12.25u+tq} {vdig} {12.25u+tq+te} 0)
vaz az_drive 0 pwl(0 0 {0.5u+tq} 0 {0.5u+tq+te} {vdig} {1.5u+tq} {vdig} {1.5u+tq+te} 0
+ {10.5u+tq} 0 {10.5u+tq+te} {vdig} {11.5u+tq} {vdig} {11.5u+tq+te} 0)
vwin win_drive 0 pwl(0 0 {2u+tq} 0 {2u+tq+te} {vdig} {10u+tq} {vdig} {10u+tq+te} 0 {12u+tq} 0 {12u+tq+te} {vdig})
vsmp smp_drive 0 {vdig}
rpd pd_drive pd 1k
rrst rst_drive rst 1k
rrld rld_drive rld 1k
raz az_drive az 1k
rwin win_drive win 1k
rsmp smp_drive smp 1k

* STIMULUS
* Packets in nA over 1 us (high gain) and 2 us (low gain).
vvth vth_source 0 pwl(0 1.25 10.1u 1.25 10.11u 0.6)
vlight light 0 pwl(0 0 3u 0 3.01u 20 4u 20 4.01u 0 6u 0 6.01u 25 7u 25 7.01u 0
+ 13u 0 13.01u 320 15u 320 15.01u 0 17u 0 17.01u 400 19u 400 19.01u 0)

* DUT
xdut iin vref vth col latched_gain clk rst rld az win smp pd vdda 0 cradig
xphotodiode iin 0 light photodiode

* CONTROL
* Four times the default truncation tolerance and reltol 5e-4, as in the transfer frames.
.option trtol=28 reltol=5e-4
.control
set wr_singlescale
set wr_vecnames
save v(col) v(light) v(latched_gain) v(rst)
tran 20n 21.1u
wrdata ratio.txt v(col) v(light) v(latched_gain) v(rst)
.endc
