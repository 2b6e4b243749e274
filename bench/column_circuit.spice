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
vlownoise lownoise 0 0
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
