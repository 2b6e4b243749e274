CRADIG bias start-up from a supply ramp and from power-down release

* SUPPLIES
* Ramp case: the supply starts rising at 1 us and reaches vdd at 2 us.
vramp ramp_source 0 pwl(0 0 1u 0 2u {vdd})
rramp ramp_source vdda_ramp 10
vdd vdda 0 {vdd}
vref ref 0 0.75
vdrain drain_source 0 0.9

* STIMULUS
* Release case: pd falls at 4 us.
vpd pd_source 0 pwl(0 {vdig} 4u {vdig} 4.0002u 0)
rpd pd_source pd_release 1k
vpd_ramp pd_low 0 0
rpd_ramp pd_low pd_ramp 1k

* DUT
xbias_ramp vdda_ramp 0 pd_ramp nb_ramp pb_ramp cradig_bias
xota_ramp ref out_ramp out_ramp vdda_ramp 0 nb_ramp pb_ramp cradig_ota
xbias_release vdda 0 pd_release nb_release pb_release cradig_bias
xota_release ref out_release out_release vdda 0 nb_release pb_release cradig_ota

* LOADS
cout_ramp out_ramp 0 2.15p
cout_release out_release 0 2.15p
xunit_ramp drain_ramp nb_ramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_release drain_release nb_release 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmeter_ramp drain_source drain_ramp 0
vmeter_release drain_source drain_release 0

* MEASURES
* Trapezoidal integration leaves a slow drift in the meter currents after the release, so the run uses gear.
.options method=gear
.control
save i(vmeter_ramp) i(vmeter_release) i(vdd)
tran 5n 16u

let leak = -1
meas tran leak avg i(vdd) from=3u to=3.9u
let powerdown = -leak*1e9
echo "powerdown_na = $&powerdown"

* SUPPLY RAMP
let unit = i(vmeter_ramp)
let final = -1
meas tran final avg unit from=15.5u to=16u
let error = abs(unit/final - 1)
let settled = -1
meas tran settled when error=0.05 cross=last
let last_error = error[length(error) - 1]
if final > 0 & settled > 1u & last_error < 0.05
  let startup = (settled - 1u)*1e6
  let unit_ua = final*1e6
  echo "time_us = $&startup"
  echo "unit_ua = $&unit_ua"
end

* POWER-DOWN RELEASE
let unit = i(vmeter_release)
let final = -1
meas tran final avg unit from=15.5u to=16u
let error = abs(unit/final - 1)
let settled = -1
meas tran settled when error=0.05 cross=last
let last_error = error[length(error) - 1]
if final > 0 & settled > 4u & last_error < 0.05
  let startup = (settled - 4u)*1e6
  let unit_ua = final*1e6
  echo "time_us = $&startup"
  echo "unit_ua = $&unit_ua"
end
.endc
.end
