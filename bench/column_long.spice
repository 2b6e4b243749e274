CRADIG column of eight channels on one bias, from power-down, beside a lone dark channel: two frames

.include $ROOT/bench/column_circuit.spice

* CONTROL
* The second frame is the settled reference of the first one.
* The run is written on the 10 ns grid of linearize, since every step of nine channels would
* make a file of about 100 MB. The longest step stays 50 ns, as in the other whole-channel benches.
* XSPICE devices make ngspice cut trtol from 7 to 1. xtrtol sets twice the default, as in the
* other whole-channel benches; the dark channels read alike either way (doc/design_notes.md).
.control
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(pd_req) v(pd) v(rst) v(smp) v(vref) v(lone_vref) v(xcolumn.nb) v(xcolumn.pb)
+ v(col) v(light) v(lone_gain) v(xlone.nb) v(xlone.xchannel.vout)
+ v(col0) v(light0) v(latched_gain) v(xcolumn.xchannel0.xota_ncas) v(xcolumn.xchannel0.xota_pcas) v(xcolumn.xchannel0.vout)
+ v(col1) v(light1) v(gain1) v(xcolumn.xchannel1.xota_ncas) v(xcolumn.xchannel1.xota_pcas) v(xcolumn.xchannel1.vout)
+ v(col2) v(light2) v(gain2) v(xcolumn.xchannel2.xota_ncas) v(xcolumn.xchannel2.xota_pcas) v(xcolumn.xchannel2.vout)
+ v(col3) v(light3) v(gain3) v(xcolumn.xchannel3.xota_ncas) v(xcolumn.xchannel3.xota_pcas) v(xcolumn.xchannel3.vout)
+ v(col4) v(light4) v(gain4) v(xcolumn.xchannel4.xota_ncas) v(xcolumn.xchannel4.xota_pcas) v(xcolumn.xchannel4.vout)
+ v(col5) v(light5) v(gain5) v(xcolumn.xchannel5.xota_ncas) v(xcolumn.xchannel5.xota_pcas) v(xcolumn.xchannel5.vout)
+ v(col6) v(light6) v(gain6) v(xcolumn.xchannel6.xota_ncas) v(xcolumn.xchannel6.xota_pcas) v(xcolumn.xchannel6.vout)
+ v(col7) v(light7) v(gain7) v(xcolumn.xchannel7.xota_ncas) v(xcolumn.xchannel7.xota_pcas) v(xcolumn.xchannel7.vout)
tran 10n 122.5u 0 50n
linearize

* NAMES
let nb = v(xcolumn.nb)
let pb = v(xcolumn.pb)
let lone_nb = v(xlone.nb)
let lone_vout = v(xlone.xchannel.vout)
let gain0 = v(latched_gain)
let ncas0 = v(xcolumn.xchannel0.xota_ncas)
let ncas1 = v(xcolumn.xchannel1.xota_ncas)
let ncas2 = v(xcolumn.xchannel2.xota_ncas)
let ncas3 = v(xcolumn.xchannel3.xota_ncas)
let ncas4 = v(xcolumn.xchannel4.xota_ncas)
let ncas5 = v(xcolumn.xchannel5.xota_ncas)
let ncas6 = v(xcolumn.xchannel6.xota_ncas)
let ncas7 = v(xcolumn.xchannel7.xota_ncas)
let pcas0 = v(xcolumn.xchannel0.xota_pcas)
let pcas1 = v(xcolumn.xchannel1.xota_pcas)
let pcas2 = v(xcolumn.xchannel2.xota_pcas)
let pcas3 = v(xcolumn.xchannel3.xota_pcas)
let pcas4 = v(xcolumn.xchannel4.xota_pcas)
let pcas5 = v(xcolumn.xchannel5.xota_pcas)
let pcas6 = v(xcolumn.xchannel6.xota_pcas)
let pcas7 = v(xcolumn.xchannel7.xota_pcas)
let vout0 = v(xcolumn.xchannel0.vout)
let vout1 = v(xcolumn.xchannel1.vout)
let vout2 = v(xcolumn.xchannel2.vout)
let vout3 = v(xcolumn.xchannel3.vout)
let vout4 = v(xcolumn.xchannel4.vout)
let vout5 = v(xcolumn.xchannel5.vout)
let vout6 = v(xcolumn.xchannel6.vout)
let vout7 = v(xcolumn.xchannel7.vout)

wrdata column.txt v(pd_req) v(pd) v(rst) v(smp) v(vref) v(lone_vref) nb pb v(col) v(light) v(lone_gain) lone_nb lone_vout
+ v(col0) v(light0) gain0 ncas0 pcas0 vout0 v(col1) v(light1) v(gain1) ncas1 pcas1 vout1
+ v(col2) v(light2) v(gain2) ncas2 pcas2 vout2 v(col3) v(light3) v(gain3) ncas3 pcas3 vout3
+ v(col4) v(light4) v(gain4) ncas4 pcas4 vout4 v(col5) v(light5) v(gain5) ncas5 pcas5 vout5
+ v(col6) v(light6) v(gain6) ncas6 pcas6 vout6 v(col7) v(light7) v(gain7) ncas7 pcas7 vout7
.endc
