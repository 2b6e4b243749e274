CRADIG bias alone: start-up after a supply ramp, then after a power-down release

* INCLUDE
.include $ROOT/netlist/cradig_ota.spice

* SUPPLIES
* The supply starts rising at 1 us and reaches vdd at 2 us.
vvdda supply_source 0 pwl(0 0 1u 0 2u {vdd})
rvdda supply_source vdda 10
vref ref 0 0.75
vdrain drain_source 0 0.9

* STIMULUS
* pd is low through the ramp, asserted from 16 us to 18 us, then released.
vpd pd_source 0 pwl(0 0 16u 0 16.0002u {vdig} 18u {vdig} 18.0002u 0)
rpd pd_source pd 1k

* DUT
xdut vdda 0 pd nb pb cradig_bias

* LOADS
* The column's eight OTAs, each a follower into the channel's vout load, the column's wire
* estimates on nb and pb, and a unit sink on nb, as the channels' mirrors take it, whose current
* is metered.
xota0 ref out0 out0 vdda 0 nb pb cradig_ota
xota1 ref out1 out1 vdda 0 nb pb cradig_ota
xota2 ref out2 out2 vdda 0 nb pb cradig_ota
xota3 ref out3 out3 vdda 0 nb pb cradig_ota
xota4 ref out4 out4 vdda 0 nb pb cradig_ota
xota5 ref out5 out5 vdda 0 nb pb cradig_ota
xota6 ref out6 out6 vdda 0 nb pb cradig_ota
xota7 ref out7 out7 vdda 0 nb pb cradig_ota
cout0 out0 0 2.15p
cout1 out1 0 2.15p
cout2 out2 0 2.15p
cout3 out3 0 2.15p
cout4 out4 0 2.15p
cout5 out5 0 2.15p
cout6 out6 0 2.15p
cout7 out7 0 2.15p
cwire_nb nb 0 40f
cwire_pb pb 0 40f
xunit drain nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmeter drain_source drain 0

* MEASURES
* Each case settles when the unit current last leaves a 5% band about its level at the end of
* the case. Trapezoidal integration leaves a slow drift in the meter current after the release,
* so the run uses gear.
.options method=gear
.control
save i(vmeter)
tran 5n 32u
let unit = i(vmeter)

* SUPPLY RAMP
let final = -1
meas tran final avg unit from=15.5u to=16u
let error = abs(unit/final - 1)
let settled = -1
meas tran settled when error=0.05 cross=last from=1u to=16u
let last_error = 1
meas tran last_error find error at=15.99u
if final > 0 & settled > 1u & last_error < 0.05
  let startup = (settled - 1u)*1e6
  let unit_ua = final*1e6
  echo "time_us = $&startup"
  echo "unit_ua = $&unit_ua"
end

* POWER-DOWN RELEASE
let final = -1
meas tran final avg unit from=31.5u to=32u
let error = abs(unit/final - 1)
let settled = -1
meas tran settled when error=0.05 cross=last from=18u to=32u
let last_error = 1
meas tran last_error find error at=31.99u
if final > 0 & settled > 18u & last_error < 0.05
  let startup = (settled - 18u)*1e6
  let unit_ua = final*1e6
  echo "time_us = $&startup"
  echo "unit_ua = $&unit_ua"
end
.endc
.end
