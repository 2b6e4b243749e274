CRADIG loop gains: integrator broken at the OTA input (reset, high gain, low gain) and comparator preamplifier in auto-zero

* INCLUDE
.include $ROOT/netlist/cradig_comparator.spice
.include $ROOT/bench/photodiode.spice

* SUPPLIES
.param vth_level=1.25 dm_v=1 dm_i=0 cm_v=0 cm_i=0
vvdda vdda 0 {vdd}
vpd pd 0 0
* The copies share vref, so it is driven without series resistance to keep them from coupling.
vref vref 0 0.75
vcontrol_on on 0 {vdig}
vcontrol_off off 0 0

* DUT
* The channel's integrator with the loop broken between vg and the OTA input: its own bias,
* OTA, core and loads. Each configuration is built twice, one copy for the voltage injection
* and one for the current injection.
.subckt integrator vref vinn vg vout vdda pd rst rld smp vth
xbias vdda 0 pd nb pb cradig_bias
xota vref vinn vout vdda 0 nb pb cradig_ota
xcore vg vout vref vth 0 rst 0 0 pd latched_gain vdda 0 nb cradig_core
xphotodiode vg 0 0 photodiode
xload vout rld vdda 0 cradig_load
xsh vout col smp pd vdda 0 nb cradig_sh
ccol col 0 2p
.ends integrator

* Reset with the reset-only load, high gain, high gain with the hold, low gain, low gain with the hold
xreset_v vref vinn_reset_v vg_reset_v vout_reset_v vdda pd on on off vth_core integrator
xreset_i vref vinn_reset_i vg_reset_i vout_reset_i vdda pd on on off vth_core integrator
xhigh_v vref vinn_high_v vg_high_v vout_high_v vdda pd off off off vth_core integrator
xhigh_i vref vinn_high_i vg_high_i vout_high_i vdda pd off off off vth_core integrator
xhold_v vref vinn_hold_v vg_hold_v vout_hold_v vdda pd off off on vth_core integrator
xhold_i vref vinn_hold_i vg_hold_i vout_hold_i vdda pd off off on vth_core integrator
xlow_v vref vinn_low_v vg_low_v vout_low_v vdda pd off off off vth_core integrator
xlow_i vref vinn_low_i vg_low_i vout_low_i vdda pd off off off vth_core integrator
xlowhold_v vref vinn_lowhold_v vg_lowhold_v vout_lowhold_v vdda pd off off on vth_core integrator
xlowhold_i vref vinn_lowhold_i vg_lowhold_i vout_lowhold_i vdda pd off off on vth_core integrator
vvth vth_core 0 {vth_level}

* GAIN LATCH
* At a DC operating point the gain latch is bistable, so each copy's latch is set by .nodeset
* and checked below. ngspice drops nodesets when it falls back to gmin stepping, as it does with
* the low-gain copies, so low_gain is also held for DC alone through 1e12 H from a rail.
* The two nodes are named as the extracted core labels them in its top cell.
vlatch_low latch_low 0 0
vlatch_high latch_high 0 {vdd}
.nodeset v(xreset_v.xcore.xswitches_low_gain)=0 v(xreset_v.xcore.xswitches_high_gain)={vdd}
.nodeset v(xreset_i.xcore.xswitches_low_gain)=0 v(xreset_i.xcore.xswitches_high_gain)={vdd}
.nodeset v(xhigh_v.xcore.xswitches_low_gain)=0 v(xhigh_v.xcore.xswitches_high_gain)={vdd}
.nodeset v(xhigh_i.xcore.xswitches_low_gain)=0 v(xhigh_i.xcore.xswitches_high_gain)={vdd}
.nodeset v(xhold_v.xcore.xswitches_low_gain)=0 v(xhold_v.xcore.xswitches_high_gain)={vdd}
.nodeset v(xhold_i.xcore.xswitches_low_gain)=0 v(xhold_i.xcore.xswitches_high_gain)={vdd}
.nodeset v(xlow_v.xcore.xswitches_low_gain)={vdd} v(xlow_v.xcore.xswitches_high_gain)=0
.nodeset v(xlow_i.xcore.xswitches_low_gain)={vdd} v(xlow_i.xcore.xswitches_high_gain)=0
.nodeset v(xlowhold_v.xcore.xswitches_low_gain)={vdd} v(xlowhold_v.xcore.xswitches_high_gain)=0
.nodeset v(xlowhold_i.xcore.xswitches_low_gain)={vdd} v(xlowhold_i.xcore.xswitches_high_gain)=0
lhold_xreset_v latch_low xreset_v.xcore.xswitches_low_gain 1e12
lhold_xreset_i latch_low xreset_i.xcore.xswitches_low_gain 1e12
lhold_xhigh_v latch_low xhigh_v.xcore.xswitches_low_gain 1e12
lhold_xhigh_i latch_low xhigh_i.xcore.xswitches_low_gain 1e12
lhold_xhold_v latch_low xhold_v.xcore.xswitches_low_gain 1e12
lhold_xhold_i latch_low xhold_i.xcore.xswitches_low_gain 1e12
lhold_xlow_v latch_high xlow_v.xcore.xswitches_low_gain 1e12
lhold_xlow_i latch_high xlow_i.xcore.xswitches_low_gain 1e12
lhold_xlowhold_v latch_high xlowhold_v.xcore.xswitches_low_gain 1e12
lhold_xlowhold_i latch_high xlowhold_i.xcore.xswitches_low_gain 1e12

* STIMULUS
vprobe_reset_v vinn_reset_v vg_reset_v dc 0 ac 1
vprobe_reset_i vinn_reset_i vg_reset_i dc 0 ac 0
iprobe_reset_i 0 vg_reset_i dc 0 ac 1
vprobe_high_v vinn_high_v vg_high_v dc 0 ac 1
vprobe_high_i vinn_high_i vg_high_i dc 0 ac 0
iprobe_high_i 0 vg_high_i dc 0 ac 1
vprobe_hold_v vinn_hold_v vg_hold_v dc 0 ac 1
vprobe_hold_i vinn_hold_i vg_hold_i dc 0 ac 0
iprobe_hold_i 0 vg_hold_i dc 0 ac 1
vprobe_low_v vinn_low_v vg_low_v dc 0 ac 1
vprobe_low_i vinn_low_i vg_low_i dc 0 ac 0
iprobe_low_i 0 vg_low_i dc 0 ac 1
vprobe_lowhold_v vinn_lowhold_v vg_lowhold_v dc 0 ac 1
vprobe_lowhold_i vinn_lowhold_i vg_lowhold_i dc 0 ac 0
iprobe_lowhold_i 0 vg_lowhold_i dc 0 ac 1

* DC CLOSURE
* While integrating, the loop is closed for DC only, through 1e12 H, with vout held 0.5 V above vg.
vdc_high_v vout_high_v dc_high_v 0.5
ldc_high_v dc_high_v vg_high_v 1e12
vdc_high_i vout_high_i dc_high_i 0.5
ldc_high_i dc_high_i vg_high_i 1e12
vdc_hold_v vout_hold_v dc_hold_v 0.5
ldc_hold_v dc_hold_v vg_hold_v 1e12
vdc_hold_i vout_hold_i dc_hold_i 0.5
ldc_hold_i dc_hold_i vg_hold_i 1e12
vdc_low_v vout_low_v dc_low_v 0.5
ldc_low_v dc_low_v vg_low_v 1e12
vdc_low_i vout_low_i dc_low_i 0.5
ldc_low_i dc_low_i vg_low_i 1e12
vdc_lowhold_v vout_lowhold_v dc_lowhold_v 0.5
ldc_lowhold_v dc_lowhold_v vg_lowhold_v 1e12
vdc_lowhold_i vout_lowhold_i dc_lowhold_i 0.5
ldc_lowhold_i dc_lowhold_i vg_lowhold_i 1e12

* PREAMPLIFIER SUPPLIES
xbias_preamp vdda 0 pd nb pb_preamp cradig_bias

* PREAMPLIFIER STIMULUS
vlow low 0 0
rclk low clk 1k
raz low az 1k
rwin low win 1k
rpd low pd 1k
vvin_pre vin_source 0 {vth_level}
rvin vin_source vin 1k
vvth_pre vth_source 0 {vth_level}
rvth vth_source vth 1k

* PREAMPLIFIER
* Loop gain by Tian's method. az is held low so that the block's own auto-zero
* switches are open, and the loop is closed in their place by equal switches
* that are on, in series with the probes.
xdut vin vth clk az win pd cmp vdda 0 nb cradig_comparator
xmloop_in xdut.out_in vdda loop_in 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmloop_ref xdut.out_ref vdda loop_ref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vprobe_in xdut.gate_in loop_in dc 0 ac {dm_v+cm_v}
vprobe_ref xdut.gate_ref loop_ref dc 0 ac {cm_v-dm_v}
iprobe_in 0 xdut.gate_in dc 0 ac {dm_i+cm_i}
iprobe_ref 0 xdut.gate_ref dc 0 ac {cm_i-dm_i}

* Open-loop gain, with the auto-zero operating point held by inductors
xopen vin_open vth_open clk az win pd cmp_open vdda 0 nb cradig_comparator
lhold_in xopen.out_in xopen.gate_in 1e9
lhold_ref xopen.out_ref xopen.gate_ref 1e9
vvin_open vin_open_source 0 dc {vth_level} ac 0.5
rvin_open vin_open_source vin_open 1k
vvth_open vth_open_source 0 dc {vth_level} ac 0.5 180
rvth_open vth_open_source vth_open 1k

* PREAMPLIFIER LOADS
ccmp cmp 0 5f
ccmp_open cmp_open 0 5f


* MEASURES
* Loop gain from the two injections (Tian): T = (Tv Ti - 1)/(Tv + Ti + 2).
.control
op
let rail = v(vdda)
* Each copy's latch must sit at its rails, low_gain high only in the low-gain copies.
let latch_errors = 0
let low_gain = v(xreset_v.xcore.xswitches_low_gain)
let high_gain = v(xreset_v.xcore.xswitches_high_gain)
echo "xreset_v: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if high_gain < 0.9*rail | low_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
let low_gain = v(xreset_i.xcore.xswitches_low_gain)
let high_gain = v(xreset_i.xcore.xswitches_high_gain)
echo "xreset_i: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if high_gain < 0.9*rail | low_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
let low_gain = v(xhigh_v.xcore.xswitches_low_gain)
let high_gain = v(xhigh_v.xcore.xswitches_high_gain)
echo "xhigh_v: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if high_gain < 0.9*rail | low_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
let low_gain = v(xhigh_i.xcore.xswitches_low_gain)
let high_gain = v(xhigh_i.xcore.xswitches_high_gain)
echo "xhigh_i: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if high_gain < 0.9*rail | low_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
let low_gain = v(xhold_v.xcore.xswitches_low_gain)
let high_gain = v(xhold_v.xcore.xswitches_high_gain)
echo "xhold_v: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if high_gain < 0.9*rail | low_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
let low_gain = v(xhold_i.xcore.xswitches_low_gain)
let high_gain = v(xhold_i.xcore.xswitches_high_gain)
echo "xhold_i: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if high_gain < 0.9*rail | low_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
let low_gain = v(xlow_v.xcore.xswitches_low_gain)
let high_gain = v(xlow_v.xcore.xswitches_high_gain)
echo "xlow_v: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if low_gain < 0.9*rail | high_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
let low_gain = v(xlow_i.xcore.xswitches_low_gain)
let high_gain = v(xlow_i.xcore.xswitches_high_gain)
echo "xlow_i: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if low_gain < 0.9*rail | high_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
let low_gain = v(xlowhold_v.xcore.xswitches_low_gain)
let high_gain = v(xlowhold_v.xcore.xswitches_high_gain)
echo "xlowhold_v: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if low_gain < 0.9*rail | high_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
let low_gain = v(xlowhold_i.xcore.xswitches_low_gain)
let high_gain = v(xlowhold_i.xcore.xswitches_high_gain)
echo "xlowhold_i: gain latch low_gain $&low_gain V, high_gain $&high_gain V"
if low_gain < 0.9*rail | high_gain > 0.1*rail
  let latch_errors = latch_errors + 1
end
echo "latch_errors = $&latch_errors"

ac dec 40 10 1e10

foreach name reset high hold low lowhold
  let tv = -v(vg_{$name}_v)/v(vinn_{$name}_v)
  let ti = -1/i(vprobe_{$name}_i) - 1
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossover = -1
  meas ac crossover when loop_db=0 fall=last
  if crossover > 0
    let phase = -1000
    meas ac phase find loop_phase at=$&crossover
    let margin = 180 + phase
    let crossover_mhz = crossover/1e6
    let dc_db = loop_db[0]
    echo "$name: crossover $&crossover_mhz MHz, loop gain at 10 Hz $&dc_db dB"
    if phase > -999
      echo "phase_margin_deg = $&margin"
    end
  end
end

* PREAMPLIFIER LOOP
let t_voltage = -(v(loop_in) - v(loop_ref))/(v(xdut.gate_in) - v(xdut.gate_ref))
let gain = (v(xopen.out_ref) - v(xopen.out_in))/(v(vin_open) - v(vth_open))
meas ac gain_db find vdb(gain) at=10k

alterparam dm_v=0
alterparam dm_i=1
reset
ac dec 40 10 1e10
let t_current = (i(vprobe_in) - i(vprobe_ref))/(2 - i(vprobe_in) + i(vprobe_ref))
let t_vdm = ac1.t_voltage
let loop_dm = (t_vdm*t_current - 1)/(t_vdm + t_current + 2)
let loop_dm_db = db(loop_dm)
let loop_dm_phase = 180/pi*cph(loop_dm)
meas ac unity_dm when loop_dm_db=0 fall=1
meas ac phase_dm find loop_dm_phase at=unity_dm

alterparam dm_i=0
alterparam cm_v=1
reset
ac dec 40 10 1e10
let t_voltage = -(v(loop_in) + v(loop_ref))/(v(xdut.gate_in) + v(xdut.gate_ref))

alterparam cm_v=0
alterparam cm_i=1
reset
ac dec 40 10 1e10
let t_current = (i(vprobe_in) + i(vprobe_ref))/(2 - i(vprobe_in) - i(vprobe_ref))
let t_vcm = ac3.t_voltage
let loop_cm = (t_vcm*t_current - 1)/(t_vcm + t_current + 2)
let loop_cm_db = db(loop_cm)
let loop_cm_phase = 180/pi*cph(loop_cm)
meas ac unity_cm when loop_cm_db=0 fall=1
meas ac phase_cm find loop_cm_phase at=unity_cm

let margin = 180 + ac2.phase_dm
if phase_cm < ac2.phase_dm
  let margin = 180 + phase_cm
end
let gain_db = ac1.gain_db
echo "phase_margin_deg = $&margin"
echo "preamp_gain_db = $&gain_db"
.endc
.end
