.subckt cradig_load vout rld vdda vssa
* DEDICATED LOAD
* The kit's MiM device is at most 30 um a side, so each plate is split into equal units of the
* same total area.
xload1 vout vssa sky130_fd_pr__cap_mim_m3_1 w=15.735 l=15.735 $ 2 pF in four units of the 31.47 um plate, sets the ramp lag and the kick settling
xload2 vout vssa sky130_fd_pr__cap_mim_m3_1 w=15.735 l=15.735
xload3 vout vssa sky130_fd_pr__cap_mim_m3_1 w=15.735 l=15.735
xload4 vout vssa sky130_fd_pr__cap_mim_m3_1 w=15.735 l=15.735

* RESET-ONLY LOAD
* Lowers the kT/C noise sampled when the reset switch opens, and is released one cycle later. In
* low-noise frames it stays on through the whole frame, so its switch passes the whole output range.
xrld1 rld_b rld vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ input buffer, PMOS L 0.35 to keep its leakage low at fast
xrld2 rld_b rld vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrld3 rld_on rld_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrld4 rld_on rld_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrlswn vout rld_on reset_load vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.6 kOhm at vref at slow, as the reset noise needs
xrlswp vout rld_b reset_load vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ upper range, 3.0 kOhm worst with the nmos at slow
xrlcap1 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775 $ 8 pF in sixteen units of the 63.1 um plate
xrlcap2 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap3 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap4 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap5 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap6 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap7 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap8 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap9 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap10 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap11 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap12 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap13 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap14 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap15 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
xrlcap16 reset_load vssa sky130_fd_pr__cap_mim_m3_1 w=15.775 l=15.775
.ends
