CRADIG S/H sample switch on-resistance over the output range

* INCLUDE
.include $ROOT/netlist/cradig_bias.spice

* SUPPLIES
vvdda vdda 0 {vdd}
xbias vdda 0 pd nb pb cradig_bias

* STIMULUS
* Tracking: smp high, pd low. vout is swept over the output range.
vsmp smp_source 0 {vdig}
rsmp smp_source smp 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vvout vout 0 0.75

* DUT
* The probe current flows into the hold node and out through the switch.
xdut vout col smp pd vdda 0 nb cradig_sh
iprobe 0 xdut.hold 10n

* LOADS
ccol col 0 2p

* CONTROL
.control
save v(vout) v(xdut.hold)
dc vvout 0.75 1.35 0.01

* MEASURES
let ron_kohm = (v(xdut.hold) - v(vout)) / 10e-9 / 1e3
let ron_max_kohm = vecmax(ron_kohm)
echo "ron_max_kohm = $&ron_max_kohm"
.endc

.end
