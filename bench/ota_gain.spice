CRADIG OTA open-loop gain over the high-gain output range

* INCLUDE
.include $ROOT/netlist/cradig_bias.spice

* SUPPLIES
vdd vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd nb pb cradig_bias

* STIMULUS
vref vinp 0 dc 0.75 ac 1
vbase base 0 0.75
vtarget target 0 0.75

* DUT
xota vinp vinn out vdda 0 nb pb cradig_ota

* LOADS
cload out 0 2p

* DC SERVO
* The servo sets vinn so that out sits at the target. Its 1e9 Ohm, 1 F low-pass leaves the loop open above a nanohertz.
rservo out filtered 1e9
cservo filtered 0 1
eservo vinn base filtered target 1

* MEASURES
.control
save out
set a0_min = 1000
set valid = 1
foreach level 0.75 0.875 1.0 1.125 1.25
  alter vtarget dc=$level
  op
  let error = abs(v(out) - $level)
  if error > 1e-3
    echo "servo missed vout $level V"
    set valid = 0
  end
  ac dec 1 10 100
  let gain_db = vdb(out)
  let a0 = gain_db[0]
  echo "vout $level V: a0 $&a0 dB"
  if a0 < $a0_min
    set a0_min = "$&a0"
  end
end

* CONTROL
if $valid = 1
  echo "a0_min_db = $a0_min"
end
.endc
.end
