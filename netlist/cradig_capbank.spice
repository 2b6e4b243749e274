.subckt cradig_capbank vg vout pa pb vssa
* FEEDBACK UNIT
* At the centre of a 9 x 7 array whose outer ring and three inner sites are dummies.
xcf vg vout sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64 $ 121.4 fF, with its wiring 122.9 fF, so the S/H slope and ramp lag leave 125 fF of conversion gain

* BANK UNITS
xcb1 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb2 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb3 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb4 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb5 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb6 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb7 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb8 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb9 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb10 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb11 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb12 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb13 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb14 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb15 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb16 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb17 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb18 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb19 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb20 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb21 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb22 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb23 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb24 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb25 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb26 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb27 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb28 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb29 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb30 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcb31 pa pb sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64

* DUMMIES
* The ring of 28 gives every active unit the same neighbours, and the 3 inner ones
* put the bank's centroid exactly on the feedback unit.
xcd1 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd2 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd3 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd4 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd6 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd7 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd8 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd9 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd10 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd11 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd12 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd13 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd14 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd15 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd16 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd17 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd18 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd19 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd20 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd21 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd22 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd23 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd24 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd25 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd26 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd27 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd28 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd29 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd30 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
xcd31 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.64 l=7.64
.ends
