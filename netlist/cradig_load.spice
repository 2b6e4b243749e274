.subckt cradig_load vg vout rld vdda vssa
* DEDICATED LOAD
xload vout vssa sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, sets the ramp lag and the kick settling

* RESET-ONLY LOAD
* Lowers the kT/C noise sampled when the reset switch opens, and is released one cycle later. In
* low-noise frames it stays on through the whole frame, so its switch passes the whole output range.
xrld1 rld_b rld vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ input buffer, PMOS L 0.35 to keep its leakage low at fast
xrld2 rld_b rld vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrld3 rld_on rld_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrld4 rld_on rld_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrlswn vout rld_on reset_load vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.6 kOhm at vref at slow, as the reset noise needs
xrlswp vout rld_b reset_load vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ upper range, 3.0 kOhm worst with the nmos at slow
xrlcap reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1 $ 8 pF

* WIRING
cw_vg vg vssa 20f $ estimated wire load, photodiode to core
cw_vout vout vssa 40f $ estimated wire load, OTA to core, load and S/H
.ends
