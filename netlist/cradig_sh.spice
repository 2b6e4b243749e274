.subckt cradig_sh vout col smp pd vdda vssa nb

* INPUT BUFFERS
xm1 smp_n smp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xm2 smp_n smp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 for leakage at fast
xm3 pd_n pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xm4 pd_n pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 for leakage at fast
xm5 pd_p pd_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xm6 pd_p pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 for leakage at fast

* SWITCH DRIVERS
xm7 track smp_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xm8 track pd_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xm9 track_mid pd_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xm10 track smp_n track_mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xm11 track_n track vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xm12 track_n track vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* SAMPLE SWITCH
xm13 vout track hold vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, smallest for injection, 57 kOhm worst at slow
xm14 vout track_n hold vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, L 0.5 for off leakage at 85 C, 1.7 V

* HOLD CAPACITOR
xc1 hold vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, kT/C 64 uV

* FOLLOWER
* The follower sits in an isolated p-well tied to col, so its threshold does
* not move with the signal.
xm15 vdda hold col col sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 24, wide to leave the sink 0.25 V at slow
xm16 col nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA sink

.ends cradig_sh
