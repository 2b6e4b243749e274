CRADIG comparator offset after auto-zero

.param vth_level=1.25 vref_level=0.75
.param force_strobe=2.125u force_level=30m
.param first_decision=3.125u slot=750n slots=7 first_step=3m reset_margin=0.5m
.param force_end={force_strobe+20n} first_reset_end={first_decision-495n}
* The step window holds 18 ns of area.
.param step_rate={first_step/18n} step_center={first_decision+150n} reset_center={first_decision+250n}
.param cmp_threshold={vdig/2}

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
xbias vdda vssa pd nb pb cradig_bias

* STIMULUS
* Sequencer outputs follow the rising clk edge by 0.5 ns, as from a flip-flop.
vclk clk_source 0 pulse(0 {vdig} 0 0.2n 0.2n 124.8n 250n)
rclk clk_source clk 1k
vaz az_source 0 pwl(0 0 500.5n 0 500.7n {vdig} 1500.5n {vdig} 1500.7n 0)
raz az_source az 1k
vwin win_source 0 pwl(0 0 2000.5n 0 2000.7n {vdig})
rwin win_source win 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vvth vth_source 0 {vth_level}
rvth vth_source vth 1k
* The OTA holds the summing node at vref and the reset switch stays open.
vvref vref 0 {vref_level}
rvg vref vg 1k
vrst rst_source 0 0
rrst rst_source rst 1k

* SEARCH
* The first strobe after win rises sets cmp on purpose. The gain switch that follows kicks vin by
* about 90 mV through rvin, and the preamplifier needs about 1 us to recover, so the switch must
* come before the search. The gain state does not move the trip point.
* Each slot of three strobes then tries one level of a successive approximation on vin, from
* vth. The comparator keeps about 0.2 mV of memory of its last decision, so a slot first strobes
* at a reset level to clear cmp, and then twice at the trial level to let vin settle. The reset
* level is reset_margin below the bracket, or below vth in the first slot. The last strobe of a
* slot decides, and sum then steps down if cmp is set and up if not, by first_step after the
* first slot and by half the previous step after each later one.
vbase base 0 pwl(0 {vref_level} 2u {vref_level} 2.02u {vth_level+force_level} {force_end} {vth_level+force_level}
+ {force_end+20n} {vth_level-reset_margin} {first_reset_end} {vth_level-reset_margin} {first_reset_end+20n} {vth_level})
vstep step_window 0 pulse(0 1 {first_decision+140n} 2n 2n 16n {slot})
bstep 0 sum i=v(step_window)*step_rate*pow(2, (step_center-time)/slot)*(v(xdut.cmp) > cmp_threshold ? -1 : 1)
csum sum 0 1
rsum sum 0 1e12
vreset reset_window 0 pulse(0 1 {first_decision+130n} 20n 20n 105n {slot})
bvin vin_source 0 v=v(base)+v(sum)-v(reset_window)*(first_step*pow(2, (reset_center-time)/slot)+reset_margin)
rvin vin_source vin 1k

* DUT
* The whole core, so that the comparator works with its own wiring and the gain switch.
xdut vg vin vref vth clk rst az win pd latched_gain vdda vssa nb cradig_core

* LOADS
cgain latched_gain 0 5f

* CONTROL
* Keep the maximum step at 5 ns. At 25 ns the run is only 3% faster, and a decision within
* 0.03 mV of the trip point can turn.
.csparam force_strobe={force_strobe} first_decision={first_decision} slot={slot} slots={slots} vdig={vdig}
.tran 5n {first_decision+(slots-1)*slot+170n}
.control
save v(vin) v(vth) v(xdut.cmp)
run

* DECISIONS
* cmp is read from 135 to 165 ns after each strobe, around the step of sum. The first strobe must
* set cmp, and a set before the deciding strobe of a slot must hold at it.
let below = -1
let above = 1
let failures = 0
let force_read = force_strobe + 135n
let cmp_forced = 1e3
meas tran cmp_forced find v(xdut.cmp) at=$&force_read
if cmp_forced lt 0.9*vdig or cmp_forced gt 1e2
  let failures = failures + 1
end
let slot_index = 0
while slot_index lt slots
  let decision_time = first_decision + slot_index*slot
  let strobe = 0
  let set_before = 0
  while strobe lt 3
    let strobe_time = decision_time - (2 - strobe)*250n
    let read_start = strobe_time + 135n
    let read_end = strobe_time + 165n
    let vin_strobe = 1e3
    let vth_strobe = 1e3
    let cmp_start = 1e3
    let cmp_end = 1e3
    meas tran vin_strobe find v(vin) at=$&strobe_time
    meas tran vth_strobe find v(vth) at=$&strobe_time
    meas tran cmp_start find v(xdut.cmp) at=$&read_start
    meas tran cmp_end find v(xdut.cmp) at=$&read_end
    let level = vin_strobe - vth_strobe
    let is_set = cmp_start gt 0.9*vdig and cmp_end gt 0.9*vdig
    let is_cleared = cmp_start lt 0.1*vdig and cmp_end lt 0.1*vdig
    if vin_strobe gt 1e2 or vth_strobe gt 1e2 or cmp_start gt 1e2 or cmp_end gt 1e2
      let failures = failures + 1
    end
    if not is_set and not is_cleared
      let failures = failures + 1
    end
    if strobe lt 2
      let set_before = set_before or is_set
    else
      if set_before and is_cleared
        let failures = failures + 1
      end
      if is_set and level lt above
        let above = level
      end
      if is_cleared and level gt below
        let below = level
      end
    end
    echo "slot $&slot_index strobe $&strobe at $&strobe_time s: vin - vth $&level V, cmp $&cmp_start V"
    let strobe = strobe + 1
  end
  let slot_index = slot_index + 1
end

* RESULT
* The trip point is the middle of the final bracket, which must be at most 0.1 mV wide.
let width = above - below
if failures gt 0
  echo "$&failures strobes not read, not at a rail or out of order"
else
  if width le 0 or width gt 0.1m
    echo "no trip point bracketed: lowest set at $&above V, highest cleared at $&below V"
  else
    let offset = 500*(above + below)
    echo "offset_mv = $&offset"
  end
end
.endc

.end
