.subckt cradig_column iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 col0 col1 col2 col3 col4 col5 col6 col7 latched_gain0 latched_gain1 latched_gain2 latched_gain3 latched_gain4 latched_gain5 latched_gain6 latched_gain7 vref vth clk rst rld az win smp pd vdda vssa
* BIAS
xbias vdda vssa pd nb pb cradig_bias

* CHANNELS
xchannel0 iin0 vref vth col0 latched_gain0 clk rst rld az win smp pd vdda vssa nb pb cradig_channel
xchannel1 iin1 vref vth col1 latched_gain1 clk rst rld az win smp pd vdda vssa nb pb cradig_channel
xchannel2 iin2 vref vth col2 latched_gain2 clk rst rld az win smp pd vdda vssa nb pb cradig_channel
xchannel3 iin3 vref vth col3 latched_gain3 clk rst rld az win smp pd vdda vssa nb pb cradig_channel
xchannel4 iin4 vref vth col4 latched_gain4 clk rst rld az win smp pd vdda vssa nb pb cradig_channel
xchannel5 iin5 vref vth col5 latched_gain5 clk rst rld az win smp pd vdda vssa nb pb cradig_channel
xchannel6 iin6 vref vth col6 latched_gain6 clk rst rld az win smp pd vdda vssa nb pb cradig_channel
xchannel7 iin7 vref vth col7 latched_gain7 clk rst rld az win smp pd vdda vssa nb pb cradig_channel

* WIRING
* Each shared line is taken as 845 um of met2 along the channels' south edges: eight channels at
* their 100.655 um pitch and 40 um to the bias and the control pins, at about 0.2 fF/um for a
* 0.3 um line over met1 beside its neighbours.
cw_nb nb vssa 170f $ estimated wire load
cw_pb pb vssa 170f $ estimated wire load
cw_vref vref vssa 170f $ estimated wire load
cw_vth vth vssa 170f $ estimated wire load
cw_clk clk vssa 170f $ estimated wire load
cw_rst rst vssa 170f $ estimated wire load
cw_rld rld vssa 170f $ estimated wire load
cw_az az vssa 170f $ estimated wire load
cw_win win vssa 170f $ estimated wire load
cw_smp smp vssa 170f $ estimated wire load
cw_pd pd vssa 170f $ estimated wire load
.ends
