CRADIG OTA open-loop gain, unity-gain bandwidth and supply current

* SUPPLIES
vdd vdda 0 {vdd}
vpd pd 0 0

* STIMULUS
vref ref 0 dc 0.75 ac 1
rref ref vinp 100
vbase base 0 0.75
vtarget target 0 0.75

* DUT
xbias vdda 0 pd nb pb cradig_bias
xota vinp vinn out vdda 0 nb pb cradig_ota

* LOADS
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
ccomparator out 0 0.15p

* DC SERVO
* The servo sets vinn so that out sits at the target. Its 1e9 Ohm, 1 F low-pass leaves the loop open above a nanohertz.
rservo out filtered 1e9
cservo filtered 0 1
eservo vinn base filtered target 1

* MEASURES
.control
save out vdd#branch
op
let supply = -i(vdd)*1e6
set supply_ua = "$&supply"

set a0_min = 1000
set ugb_min = 1e12
set valid = 1
foreach level 0.75 1.0 1.25 1.30
  alter vtarget dc=$level
  op
  let error = abs(v(out) - $level)
  if error > 1e-3
    echo "servo missed vout $level V"
    set valid = 0
  end
  ac dec 20 10 1e9
  let gain_db = vdb(out)
  let a0 = gain_db[0]
  let ugb = -1
  meas ac ugb when gain_db=0 fall=1
  if ugb < 0
    set valid = 0
  end
  let ugb_mhz = ugb/1e6
  echo "vout $level V: a0 $&a0 dB, ugb $&ugb_mhz MHz"
  if a0 < $a0_min
    set a0_min = "$&a0"
  end
  if ugb_mhz < $ugb_min
    set ugb_min = "$&ugb_mhz"
  end
end

if $valid = 1
  echo "a0_min_db = $a0_min"
  echo "ugb_mhz = $ugb_min"
  echo "supply_ua = $supply_ua"
end
.endc
.end
