CRADIG reset-only load switch on-resistance over the output range

* INCLUDE
* The models and cradig_load come from the configuration.

* SUPPLIES
vvdda vdda 0 {vdd}

* STIMULUS
* The switch is held on, as through a low-noise frame, while vout sweeps the output range.
vrld rld_source 0 {vdig}
rrld rld_source rld 1k
vvout vout 0 0.75

* DUT
xdut vout rld vdda 0 cradig_load

* LOADS
* A probe current flows into the far side of the switch and out through it to vout.
iprobe 0 xdut.reset_load 1u

* MEASURES
.control
save v(vout) v(xdut.reset_load)
dc vvout 0.75 1.35 0.01
let ron_kohm = (v(xdut.reset_load) - v(vout)) / 1e-6 / 1e3
let ron_max_kohm = vecmax(ron_kohm)
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
