.subckt cradig_bias vdda vssa pd nb pb

* POWER-DOWN BUFFER
xmi1p pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, L 0.5 for low leakage
xmi1n pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, L 0.5 for low leakage
xmi2p pd_buf pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, L 0.5 for low leakage
xmi2n pd_buf pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, L 0.5 for low leakage

* CORE
xm1 core core vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 21, L 1, weak inversion at 1 uA
xm2 pb core degen vssa sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gm/ID 24, L 1, eight fingers of xm1 for an exact ratio
xr1a degen r1_mid vssa sky130_fd_pr__res_high_po w=0.35 l=36.015 $ about 74 kOhm for n Ut ln 8 at 1 uA, folded in two bars, each 0.485 um shorter than half of 73 um for the second head
xr1b r1_mid vssa vssa sky130_fd_pr__res_high_po w=0.35 l=36.015
xm3 core pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 10.5, L 2, unit source
xm4 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 10.5, L 2, unit source as diode

* START-UP
* The pull-up is gated by nb, so it draws only tens of nA once the loop runs.
xm5 pullup pd_buf vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, off in power-down
xm20 kick nb pullup vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 8, L 20 for about 35 nA with nb up
xm6 kick nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 12, L 0.5, 16 x the unit W/L overrides the pull-up
xm18 kick pd_buf vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, holds the injector off in power-down
xm19 pb kick core vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector, L 1, on only while the loop is at zero

* OUTPUTS
xm7 nb pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 10.5, L 2, unit source
xm8 nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 13, L 2, unit sink as diode

* POWER-DOWN CLAMPS
xm13 pb pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, L 0.5 for low leakage
xm15 core pd_buf vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, L 0.5 for low leakage
xm16 nb pd_buf vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, L 0.5 for low leakage
.ends cradig_bias
