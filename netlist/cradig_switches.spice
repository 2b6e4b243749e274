.subckt cradig_switches vg vout vref pa pb cmp rst az win pd latched_gain vdda vssa
* RESET SWITCH
* The gate rests at vssa, 0.75 V below vg, so the off device leaks nothing that follows vout.
xreset vout rst_on vg vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 kOhm at slow with vg at vref, L 0.15 for small injection

* BANK SWITCHES
xs1 pa s1_gate vg vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.2 kOhm at slow near vref, keeps the low-gain feedback pole far above the loop bandwidth
* Both ends of S1 belong to the summing node once it closes, so a dummy of the same size on pa
* gives back the channel and overlap charge that S1 takes. Without it the low-gain output sits 0.7 mV low.
xs1dummy pa s1_off pa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as S1
xs3 pa s34_gate vref vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 10 kOhm at slow, only holds pa at vref
* S2 sees vout anywhere from vref to 1.35 V, so both halves are low-threshold.
xs2n vout s2_gate pb vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ conducts over the lower part of the vout range
xs2p vout s2_gate_n pb vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ conducts over the upper part, 1.7 kOhm worst with the nmos at slow
xs4 pb s34_gate vref vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 10 kOhm at slow, only holds pb at vref

* INPUT BUFFERS
xrstbuf1n rst_n rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size
xrstbuf1p rst_n rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ L 0.35, since a 0.15 um pmos leaks 32 nA at fast
xrstbuf2n rst_on rst_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstbuf2p rst_on rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xazbufn az_n az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xazbufp az_n az vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdbuf1n pd_n pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdbuf1p pd_n pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdbuf2n pd_on pd_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdbuf2p pd_on pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwinbufn win_n win vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwinbufp win_n win vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcmpbufn cmp_n cmp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpbufp cmp_n cmp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* GAIN LATCH
* Clear overrides set, so az or pd always wins.
xclearn1 clear_stack1 az_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclearn2 clear_gain pd_n clear_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclearp1 clear_gain az_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclearp2 clear_gain pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsetn1 set_gain cmp_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsetn2 set_gain win_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsetn3 set_gain clear_gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsetp1 set_stack1 cmp_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsetp2 set_stack2 win_n set_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsetp3 set_gain clear_gain set_stack2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatchlown1 low_gain clear_gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatchlown2 low_gain high_gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatchlowp1 latchlow_stack1 clear_gain vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatchlowp2 low_gain high_gain latchlow_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatchhighn1 high_gain set_gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatchhighn2 high_gain low_gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatchhighp1 latchhigh_stack1 set_gain vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatchhighp2 high_gain low_gain latchhigh_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BREAK BEFORE MAKE
* S1 and S2 close only after the S3 and S4 gate has fallen, and S3 and S4 close only after a delay
* longer than the S1 and S2 drivers. S2 closes after S1, so S1 forms its channel at vref.
xbankonn1 bank_on high_gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankonn2 bank_on ref_done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankonp1 bankon_stack1 high_gain vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbankonp2 bank_on ref_done bankon_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrefonn1 ref_on low_gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefonn2 ref_on bank_done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefonp1 refon_stack1 low_gain vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrefonp2 ref_on bank_done refon_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbankdelay1n bank_on_n bank_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 1 for delay
xbankdelay1p bank_on_n bank_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbankdelay2n bank_late bank_on_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankdelay2p bank_late bank_on_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbankdelay3n bank_late_n bank_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankdelay3p bank_late_n bank_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbankdelay4n bank_done bank_late_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankdelay4p bank_done bank_late_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrefdelay1n ref_done_n s34_gate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefdelay1p ref_done_n s34_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrefdelay2n ref_done ref_done_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefdelay2p ref_done ref_done_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SWITCH DRIVERS
* pd closes S1 and S2 directly. S3 and S4 need no pd term because pd clears the latch.
xs1orn1 s1_off bank_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1orn2 s1_off pd_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1orp1 s1or_stack1 bank_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1orp2 s1_off pd_on s1or_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1driven s1_gate s1_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1drivep s1_gate s1_off vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xs2orn1 s2_off bank_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2orn2 s2_off pd_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2orp1 s2or_stack1 bank_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2orp2 s2_off pd_on s2or_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2driven s2_gate s2_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2drivep s2_gate s2_off vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xs2drive_nn s2_gate_n s2_gate vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2drive_np s2_gate_n s2_gate vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xs34bufn ref_on_n ref_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs34bufp ref_on_n ref_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs34driven s34_gate ref_on_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs34drivep s34_gate ref_on_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94

* OUTPUT
xgainoutn latched_gain high_gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgainoutp latched_gain high_gain vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
