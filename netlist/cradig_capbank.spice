.subckt cradig_capbank vg vout pa pb vssa
* FEEDBACK UNIT
* At the centre of a 9 x 7 array whose outer ring and three inner sites are dummies.
xcf vg vout sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 125 fF, 62 fC over the 0.5 V threshold step

* BANK UNITS
xcb1 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb2 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb3 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb4 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb5 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb6 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb7 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb8 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb9 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb10 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb11 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb12 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb13 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb14 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb15 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb16 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb17 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb18 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb19 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb20 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb21 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb22 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb23 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb24 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb25 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb26 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb27 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb28 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb29 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb30 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcb31 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* DUMMIES
* The ring of 28 gives every active unit the same neighbours, and the 3 inner ones
* put the bank's centroid exactly on the feedback unit.
xcd1 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd2 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd3 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd4 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd6 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd7 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd8 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd9 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd10 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd11 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd12 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd13 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd14 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd15 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd16 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd17 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd18 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd19 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd20 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd21 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd22 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd23 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd24 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd25 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd26 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd27 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd28 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd29 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd30 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd31 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
.ends
