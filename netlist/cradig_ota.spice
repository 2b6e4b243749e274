.subckt cradig_ota vinp vinn out vdda vssa nb pb

* CASCODE BIAS
* Each OTA makes its own cascode gates from mirrored current. Shared across a column, the
* 0.5 uA branches would take 10 to 15 us to slew eight channels' cascode gates.
xm13 ncas pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 10.5, L 4 for half the unit
xm14 ncas ncas vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 4.4, L 16 puts ncas near 0.95 V
xm15 pcas nb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 13, L 4 for half the unit
xm16 pcas pcas vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 3.8, L 7 leaves 0.2 to 0.3 V on the folding sources

* INPUT PAIR
xm1 drain_p vinp tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 23, L 1, half the gate area adds 64 fF less to vg
xm2 drain_n vinn tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 23, L 1, half the gate area adds 64 fF less to vg
xm0 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 13, L 2, 8 x unit sink, a finger per unit

* PAIR CASCODES
* The pair's own gds would load the folding node, where only 0.2 V of headroom is left at slow.
xm11 fold_p ncas drain_p vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.6 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gm/ID 25, L 0.6, low Vgs keeps the pair saturated
xm12 fold_n ncas drain_n vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.6 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gm/ID 25, L 0.6, low Vgs keeps the pair saturated

* FOLDING
xm3 fold_p pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 10.5, L 2, 8 x unit source, a finger per unit
xm4 fold_n pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 10.5, L 2, 8 x unit source, a finger per unit

* CASCODES
xm5 mirror pcas fold_p vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gm/ID 16, L 2 for gain at 0.2 V drop
xm6 out pcas fold_n vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gm/ID 16, L 2 for gain at 0.2 V drop
xm7 mirror ncas source_p vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 20, L 1, wide-swing cascode
xm8 out ncas source_n vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 20, L 1, wide-swing cascode

* MIRROR
xm9 source_p mirror vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=6 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 8, L 6 for low 1/f and thermal noise
xm10 source_n mirror vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=6 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 8, L 6 for low 1/f and thermal noise
.ends cradig_ota
