.subckt cradig_channel iin vref vth col latched_gain clk rst rld az win smp pd vdda vssa nb pb
* INTEGRATOR
xota vref iin vout vdda vssa nb pb cradig_ota
xcore iin vout vref vth clk rst az win pd latched_gain vdda vssa nb cradig_core

* LOADS ON VOUT
xload vout rld vdda vssa cradig_load

* SAMPLE AND HOLD
xsh vout col smp pd vdda vssa nb cradig_sh

.ends
