CRADIG sample and hold: switch, follower, pedestal and droop

* The default gmin of 1e-12 S across each junction on the hold node reads as
* 0.15 mV of droop, so it is lowered to leave the junctions' own leakage.
.option gmin=1e-15

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias bias_supply 0 {vdd}
ibias bias_supply nb 1u
xmb nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STIMULUS
* Track at 1.0 V until 2 us, then 1.27 V from 3 to 5 us. vout returns to vref
* at 5.25 us and stays there while the sample is held. The second hold, from 208 us,
* takes 0.95 V, the level of a 0.5 nA high-gain frame, with vout back at vref as
* the integrator's reset holds it between frames.
vsmp smp_source 0 dc {vdig} pwl(0 {vdig} 2u {vdig} 2.0002u 0 3u 0 3.0002u {vdig} 5u {vdig} 5.0002u 0
+ 206u 0 206.0002u {vdig} 208u {vdig} 208.0002u 0)
rsmp smp_source smp 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vvout vout_source 0 dc 1 pwl(0 1 3u 1 3.01u 1.27 5.25u 1.27 5.26u 0.75 206u 0.75 206.01u 0.95
+ 208.25u 0.95 208.26u 0.75)
rvout vout_source vout 10k

* DUT
xdut vout col smp pd vdda vssa nb cradig_sh
iprobe 0 xdut.hold dc 0

* LOADS
cvout vout 0 2p
ccol col 0 2p

* CONTROL
.control
save v(vout) v(col) v(xdut.hold)

* On-resistance from a 10 nA probe current into the hold node
alter iprobe dc = 10n
dc vvout 0.75 1.35 0.01
let ron = (v(xdut.hold) - v(vout))/10n
meas dc ron_max max ron

alter iprobe dc = 0
dc vvout 0.75 1.305 0.005
meas dc col_low find v(col) at=0.75
meas dc col_high find v(col) at=1.30
meas dc hold_low find v(xdut.hold) at=0.75
meas dc hold_high find v(xdut.hold) at=1.30
let slope = (col_high - col_low)/(hold_high - hold_low)
let inl_error = abs((v(col) - col_low)/slope - (v(xdut.hold) - hold_low))
meas dc error_max max inl_error

tran 1n 409u 0 1u
meas tran hold_before find v(xdut.hold) at=1.99u
meas tran hold_after find v(xdut.hold) at=2.5u
meas tran droop_start find v(xdut.hold) at=5.5u
meas tran droop_end find v(xdut.hold) at=205.5u
meas tran col_start find v(col) at=210u
meas tran col_end find v(col) at=408u

let sample_ron = dc1.ron_max/1000
let follower_inl = 100*dc2.error_max/0.5
let pedestal = 1000*(hold_after - hold_before)
let droop = 1000*(droop_end - droop_start)
let hold_drift = 1000*abs(col_end - col_start)
echo "sample_ron_max_kohm = $&sample_ron"
echo "follower_inl_pct = $&follower_inl"
echo "pedestal_mv = $&pedestal"
echo "droop_mv = $&droop"
echo "hold_drift_mv = $&hold_drift"
.endc

.end
