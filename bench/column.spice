CRADIG column of eight channels on one bias, from power-down, beside a lone dark channel
* Channel 0 feeds the sequencer's latched_gain input. Light is constant from the start:
* dark channels 0, 2, 4 and 6, gain switches at 30 nA (1) and 3 nA (5), and high gain at
* 0.8 nA (3) and 20 pA (7). The lone channel has its own bias, supply, vref and vth.

* INCLUDE
.include $ROOT/netlist/cradig_column.spice
.include $ROOT/netlist/cradig.spice
.include $ROOT/netlist/cradig_channel.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/sequencer.spice

* SUPPLIES
vlone_vdda lone_vdda_source 0 {vdd}
rlone_vdda lone_vdda_source lone_vdda 1
vlone_vref lone_vref_source 0 0.75
rlone_vref lone_vref_source lone_vref 500
clone_vref lone_vref 0 20p
vlone_vth lone_vth_source 0 1.25
rlone_vth lone_vth_source lone_vth 1k
clone_vth lone_vth 0 5p

* STIMULUS
* pd_req falls half a cycle away from a clk edge; start stays high, so frames follow the wake-up count.
.param release=3.125u
vrstn rst_n 0 pwl(0 0 0.625u 0 0.6252u {vdig})
vpdreq pd_req 0 pwl(0 {vdig} {release} {vdig} {release+0.2n} 0)
vstart start 0 {vdig}
vvth vth_source 0 1.25
vlight0 light0 0 0
vlight1 light1 0 30
vlight2 light2 0 0
vlight3 light3 0 0.8
vlight4 light4 0 0
vlight5 light5 0 3
vlight6 light6 0 0
vlight7 light7 0 0.02
vlight light 0 0

* DUT
xcolumn iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 col0 col1 col2 col3 col4 col5 col6 col7
+ latched_gain gain1 gain2 gain3 gain4 gain5 gain6 gain7 vref vth clk rst rld az win smp pd vdda 0 cradig_column
xlone iin lone_vref lone_vth col lone_gain clk rst rld az win smp pd lone_vdda 0 cradig

* PHOTODIODES
xphotodiode0 iin0 0 light0 photodiode
xphotodiode1 iin1 0 light1 photodiode
xphotodiode2 iin2 0 light2 photodiode
xphotodiode3 iin3 0 light3 photodiode
xphotodiode4 iin4 0 light4 photodiode
xphotodiode5 iin5 0 light5 photodiode
xphotodiode6 iin6 0 light6 photodiode
xphotodiode7 iin7 0 light7 photodiode
xphotodiode iin 0 light photodiode

* LOADS
* The lone channel's col carries the 2 pF of bench/supplies.spice.
ccol0 col0 0 2p
ccol1 col1 0 2p
ccol2 col2 0 2p
ccol3 col3 0 2p
ccol4 col4 0 2p
ccol5 col5 0 2p
ccol6 col6 0 2p
ccol7 col7 0 2p

* CONTROL
* The run is written on the 10 ns grid of linearize, since every step of nine channels would
* make a file of about 100 MB. The longest step stays 50 ns, as in the other whole-channel benches.
.control
set wr_singlescale
set wr_vecnames
save v(pd_req) v(pd) v(rst) v(smp) v(vref) v(lone_vref) v(xcolumn.nb) v(xcolumn.pb)
+ v(col) v(light) v(lone_gain) v(xlone.nb) v(xlone.xchannel.vout)
+ v(col0) v(light0) v(latched_gain) v(xcolumn.xchannel0.xota.ncas) v(xcolumn.xchannel0.xota.pcas) v(xcolumn.xchannel0.vout)
+ v(col1) v(light1) v(gain1) v(xcolumn.xchannel1.xota.ncas) v(xcolumn.xchannel1.xota.pcas) v(xcolumn.xchannel1.vout)
+ v(col2) v(light2) v(gain2) v(xcolumn.xchannel2.xota.ncas) v(xcolumn.xchannel2.xota.pcas) v(xcolumn.xchannel2.vout)
+ v(col3) v(light3) v(gain3) v(xcolumn.xchannel3.xota.ncas) v(xcolumn.xchannel3.xota.pcas) v(xcolumn.xchannel3.vout)
+ v(col4) v(light4) v(gain4) v(xcolumn.xchannel4.xota.ncas) v(xcolumn.xchannel4.xota.pcas) v(xcolumn.xchannel4.vout)
+ v(col5) v(light5) v(gain5) v(xcolumn.xchannel5.xota.ncas) v(xcolumn.xchannel5.xota.pcas) v(xcolumn.xchannel5.vout)
+ v(col6) v(light6) v(gain6) v(xcolumn.xchannel6.xota.ncas) v(xcolumn.xchannel6.xota.pcas) v(xcolumn.xchannel6.vout)
+ v(col7) v(light7) v(gain7) v(xcolumn.xchannel7.xota.ncas) v(xcolumn.xchannel7.xota.pcas) v(xcolumn.xchannel7.vout)
tran 10n 122.5u 0 50n
linearize

* NAMES
let nb = v(xcolumn.nb)
let pb = v(xcolumn.pb)
let lone_nb = v(xlone.nb)
let lone_vout = v(xlone.xchannel.vout)
let gain0 = v(latched_gain)
let ncas0 = v(xcolumn.xchannel0.xota.ncas)
let ncas1 = v(xcolumn.xchannel1.xota.ncas)
let ncas2 = v(xcolumn.xchannel2.xota.ncas)
let ncas3 = v(xcolumn.xchannel3.xota.ncas)
let ncas4 = v(xcolumn.xchannel4.xota.ncas)
let ncas5 = v(xcolumn.xchannel5.xota.ncas)
let ncas6 = v(xcolumn.xchannel6.xota.ncas)
let ncas7 = v(xcolumn.xchannel7.xota.ncas)
let pcas0 = v(xcolumn.xchannel0.xota.pcas)
let pcas1 = v(xcolumn.xchannel1.xota.pcas)
let pcas2 = v(xcolumn.xchannel2.xota.pcas)
let pcas3 = v(xcolumn.xchannel3.xota.pcas)
let pcas4 = v(xcolumn.xchannel4.xota.pcas)
let pcas5 = v(xcolumn.xchannel5.xota.pcas)
let pcas6 = v(xcolumn.xchannel6.xota.pcas)
let pcas7 = v(xcolumn.xchannel7.xota.pcas)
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
