.subckt cradig iin vref vth col latched_gain clk rst rld az win smp pd vdda vssa
* BIAS
xbias vdda vssa pd nb pb cradig_bias

* CHANNEL
xchannel iin vref vth col latched_gain clk rst rld az win smp pd vdda vssa nb pb cradig_channel
.ends
