# Design notes

Failures met while building the first transistor-level channel, with their cause and the fix now in the design. Every figure here is from the schematic, made by the block benches in bench/ or by scratch decks of the same blocks run while designing, at the corner named; the scratch decks are not kept.

## Bias and OTA

- **Output branch at 0.24 uA instead of 4 uA.** Single-finger wide devices (w=16 PMOS, w=8 NMOS) do not scale like the unit devices, because the kit bins its models by finger width (-35% and +24% current per um). Every multi-unit device now uses nf so that each finger has the unit width.
- **A0 of 72 dB at vout 1.30 V, slow.** With 0.4 V for two PMOS devices the folding source and its cascode sit at their knee, and the gds of the input pair loads the folding node. We added lvt cascodes on the pair drains biased from ncas, made the PMOS cascodes W=32 L=2 and set pcas for the best split.
- **No operating point at slow, even at zero supply.** The kit's nfet_01v8 w=0.42 l=20 has no zero-bias operating point at ss, -40 C. The ncas diode is now L=16.
- **Bias did not start at slow.** A diode from pb into the core had only 0.52 V across it in the zero state, and a grounded-gate pull-up drew 0.55 uA. The start-up is now a sense inverter with an nb-gated L=20 pull-up (about 35 nA once running) and an injector that pd turns off.
- **Release start-up read 9.4 us at a crossing.** Trapezoidal integration made the ammeter current drift after the release. The startup bench runs with method=gear.
- **Reset-loop phase margin of 60 deg at slow.** An nfet_01v8 w=0.42 reset switch is 139 kOhm at slow. The reset switch is an nfet_01v8_lvt w=1 (about 4 kOhm), in the switches block and in the loop bench.
- **Loop bench read only 41 dB of loop gain.** The copies of the circuit shared vref through 100 Ohm, and the current-injection copies swing about 1e4 V in AC, which coupled through it. vref is driven directly in that bench.

## Bank and switches

- **Power-down current of 264 nA at fast.** A pfet_01v8 at L=0.15 leaks about 32 nA when off at ff, 85 C. Logic PMOS devices are L=0.35 in every block (0.30 nA for the switches block).
- **Reset switch too weak at slow.** nfet_01v8 1/0.15 with vg at 0.75 V is near cut-off at slow (21 kOhm at 0.75 V, 230 kOhm at 0.8 V). It is now an nfet_01v8_lvt, about 4 kOhm. Its off current with the gate at 0 does not change with vout at fast.
- **Low-gain output shifted by S1 closing.** S1 takes its channel and overlap charge from the summing node, which moved vout 0.7 mV and the step ratio from 31.7 to 33.5 with a behavioural OTA. S1 is now 2/0.15 with a dummy of the same size on plate A.
- **Numerical noise of 0.5 mV on the plates.** The default reltol of 1e-3 moved the step ratio by several percent. Every run uses reltol=1e-4, as the configuration sets.

## Comparator and S/H

- **Comparator power-down current of 217 nA at fast.** The same L=0.15 PMOS leakage. Logic PMOS at L=0.35 brings it under 1 nA.
- **Stored offset drifted -0.5 mV in 46 us at fast.** The off auto-zero switch on the reference side leaked 0.7 pA. Its L went from 0.5 to 1, and the drift fell to -0.3 mV.
- **Junk swings on col.** The kit's pw2dn diode model, with its series resistance scaled to about 1e-11 Ohm, upsets the transient. The follower's p-well junction is lumped into the estimated wire load of col (about 30 fF). Since the S/H is drawn, its extraction gives the p-well to deep n-well junction as a 26.5 fF capacitor from col to vdda with no diode, and the schematic carries no estimate (`signoff extract signoff/cradig.toml cradig_sh`).
- **Droop of -0.70 mV in 200 us at ff, 85 C, 1.7 V.** The pfet_01v8_lvt half of the sample switch at L=0.35 leaks with only -0.43 V of gate drive. L=0.5 brings the droop to -0.08 mV, and the slow on-resistance rises from 30 to 57 kOhm.
- **Follower INL of 0.044% at slow.** The sink sat near the edge of saturation with col at 0.21 V. The follower is now 48 um wide, which puts col at 0.25 V and the INL at 0.014%.
- **False comparator decision at 0.1 us in the offset bench.** The output latch powers up in either state. The measure starts after az.

## Whole channel

- **Frames of 25 us instead of 50 us.** The sequencer counted both clock edges in co-simulation. The input bridge had two thresholds, so a slow edge passed through the unknown state, and Icarus took both 0 to X and X to 1 as rising edges. The bridge now has a single threshold at vdig/2.
- **Output dip at the power-down release.** Since the whole-channel benches start from the powered-down operating point, the frame bench shows the wake-up as it is: when pd falls, S1 to S4 release vg and vout while the bias is still starting, and the reset loop carries both down to 0.28 V at tt (0.21 V at slow, 0.37 V at fast) for about 1 us. No junction on vg forward-biases, and both are back at vref about 2.5 us after the release, long before ready (`signoff run signoff/cradig.toml`, bench frame, in CI). The wakeup row counts from the release and is met at 12.6 us.
- **PMOS leakage of the reset-load buffer.** The channel's own input buffer used L=0.15 PMOS devices, which would have added about 60 nA in power-down at fast. They are L=0.35.

## Drawn core and extraction

Failures met while drawing the core (layout/) and simulating its extraction. The layout figures are from `signoff extract` and `signoff run signoff/core.toml --only drc,lvs`, the simulated ones from `signoff sim` at the corner named, on the extracted core.

- **Notches in the implant and well layers.** Drawing nsdm, psdm, lvtn and the n-well device by device left gaps narrower than the minimum between neighbours (nwell.2a, nsdm.1, lvtn.2 in the KLayout deck and hvi.5 in Magic's). rows.py now draws one outline over each run of like neighbours, and an lvt device sits 0.75 um from a standard one.
- **Metal2 spacing at the bank's ground pin.** The top cell's vssa drop to the bus was 0.8 um wide, wider than the bank's 0.6 um pin, and left a notch against the bank's own met2 ground line. The drop now has the pin's width.
- **Wires between MiM units.** Magic keeps metal 1.34 um from a capm edge, more than the kit's KLayout deck asks. The bank's units are 3.3 um apart, so a 0.5 um met3 wire can pass between them.
- **Gain latch metastable at the operating point.** With the core in the loop bench and .nodeset alone, both latch nodes sat at 0.75 V in every copy, and the high-gain and low-gain loops read the same. ngspice had fallen back to gmin stepping, which drops nodesets. The loop and noise benches now also hold low_gain for DC alone through 1e12 H from a rail, and rows loop_gain_latch and noise_gain_latch fail unless both nodes sit at their rails.
- **Bank ground open in metal.** The top cell's met2 ground bus started at the x of a gain-latch label, because the label loop had reused the variable that held the bank's ground drop. The bus stopped 7 um short of the drop, and the bank's dummies reached vssa only through the substrate under the bank's tap. LVS matched regardless, because Magic joins every substrate tap into one net. The bus now runs to the drop.
- **A layout that changed from run to run.** Two met3 columns of the switches block swapped places between builds, because the columns were placed in the iteration order of a Python set, which follows the hash seed. Columns are now placed in sorted order, and builds under nine hash seeds give the same geometry.
- **Junction areas.** The extracted junctions are larger than the netlist's (ad 0.197 against 0.122 um2 for a minimum device), because the gate keeps 0.24 um from the contacts at L = 0.15. The schematic's areas are left as they were; the extraction carries the drawn ones.
- **Comparator offset of 1.25 mV on the extraction.** The offset bench read 1.248 mV at tt with no mismatch, against 0.046 mV on the schematic. The az_p track ended short of the mirror image of the gate_in stub, so gate_in took 0.086 fF more from az_p than gate_ref (about 0.9 mV when az_p falls), and strobe_n, vdda and vssa loaded one side of the preamp and latch more than the other. Every net of a mirrored pair now spans its partner's image, stubs are lengthened to cross both tracks of a pair or neither, shield tracks give each pair the same neighbours, and grounded met3 and met4 shields keep the input switch's drivers away from the gates. The az_p difference is 0.006 fF and the offset -0.051 mV at tt (`signoff sim signoff/cradig.toml offset --corner tt --samples 0`).
- **Frame charge error of 5.97% at tt.** Magic counts met4 over met3 inside each capm as 5.4 fF of wiring in parallel with the 125 fF unit, although the capm between them is tied to met4 and the MiM model already holds the unit's capacitance. Row frame_charge, taken against the nominal unit, moved from 1.98% on the schematic to 5.97% on the extraction (`signoff sim signoff/cradig.toml frame --corner tt`). The top plate is now a 0.5 um met4 strip over one via3 column. On the extraction the vg to vout term fell to 1.38 fF, about 1.16 fF of it this plate term (`signoff extract signoff/core.toml cradig_core`), and frame_charge to 2.75% (`signoff run signoff/cradig.toml` in CI). Every unit, the feedback unit included, keeps the same strip, so the ratio is unchanged (32.00 at tt, `signoff sim signoff/core.toml coreratio --corner tt --samples 0`).

## Drawn leaves and channel

The OTA, loads, S/H and bias are drawn by layout/ota.py, load.py, sh.py and bias.py, and the channel by layout/channel.py. Layout figures are from `signoff extract` and `signoff run` of each block's own configuration, simulated ones from `signoff sim` at the corner named.

- **MiM plates over the kit's size.** The 2 pF and 8 pF loads were single plates of 31.47 and 63.1 um. The kit's MiM generator in Magic stops at 30 um a side, and the KLayout deck flags capm wider than 40 um in both directions (capm.6). Each plate is now equal units of the same total area, four of 15.735 um and sixteen of 15.775 um, on one met3 sheet at vssa, so that no other met3 runs between them.
- **Estimated wire loads.** The load's schematic carried 20 fF on vg and 40 fF on vout, and the S/H's 2 pF column capacitor sat inside the S/H. The estimates and vg's port on the load are gone, the column capacitor is in the benches, and every drawn leaf is simulated from its extraction.
- **Fingers against the schematic.** LVS compares sizes after merging parallel devices, but the extraction keeps every finger as its own device, so the OTA's 17 schematic devices extracted as 62 with its dummies (50 since its cascodes and mirror were cut to two fingers each, below), and the bias, loads and S/H as 81 against 63. The schematic's nf values are those drawn, so that the junction areas agree. The pair's dummies have every terminal on vssa, so LVS drops them.
- **Resistor length.** res_high_po is drawn as two bars of 36.015 um in series, each 0.485 um shorter than half of the 73 um body, because the second pair of heads adds that much. The body marker is exactly l long, so that Magic extracts the schematic's l.
- **Deep n-well rules.** The S/H's follower sits in a deep n-well with its p-well tied to col. Other n-wells keep 4.5 um from it (nwell.7), and the p-taps repeat at the fingers' south end, because no n-diffusion in a deep n-well may lie 15 um or more from a p-tap (LU.2.1).
- **Coupling from col to the hold.** The hold's strap runs east towards the follower, and the extraction gives 3.48 fF from col to hold and 26.5 fF from col to vdda through the deep n-well.
- **Via pads on neighbouring channel tracks.** In the channel's band of met2 tracks, the met3 pads of two nets' vias on neighbouring tracks came closer than 0.3 um. The tracks are now 0.55 um apart at the pads, and each net's drop takes the track order that keeps drops from crossing.
- **vg beside vout.** With the loads in the orientation of their own layout, vout's lane ran along vg's on the west side. The loads are mirrored, so vout runs on the east edge, and a met4 vssa shield runs beside the vg lane. The channel's extraction gives 1.393 fF from vg to vout against 1.367 fF for the core alone, and 47 fF on iin, 37 fF of it to vssa from the lane and its shield, 0.31 fF from vg to latched_gain and 0.21 fF to the low-gain switch line under the vg lane (`signoff extract signoff/channel.toml cradig_channel`).
- **The extracted channel's ratio.** The channel's own configuration reads a gain ratio of 31.972 at tt with no mismatch (`signoff run signoff/channel.toml`), and signoff/cradig.toml's ratio bench, which places the same extraction, reads 31.972 with no mismatch and 31.916 to 32.027 at 3 sigma over 30 samples at tt (`signoff sim signoff/cradig.toml ratio --corner tt`, with `--samples 0` for the first).
- **Probes inside the flat channel.** The column bench probed xchannel0.xota.ncas, which the flat extraction of the channel names xchannel0.xota_ncas, and stopped (CI run on f3d927e). It now probes the flat names.
- **Net names lost under a fault.** With the follower's p-well taps on vssa, the channel fails LVS, and its extraction then names only the labelled ports, so the model bench's drive of xchannel.vout reached no node and the fault's run stopped with no figure (CI run on f3d927e). The channel's vout lane now carries a label, and `signoff run signoff/cradig.toml --only faults` caught all three faults (model_hg_inl 0.448 % at slow, sample_switch_ron 4039 kOhm at slow, 72 testbench failures).
- **Comparator offset at fast with a new draw.** With the drawn bias in the offset bench, the 30 mismatch samples are a new draw, and comparator_offset read -3.19 to 2.70 mV at fast against 3 mV (CI run on f3d927e), where the draw before had read -1.96 to 1.93 mV. 100 samples at fast read -2.61 to 2.13 mV (sigma 0.79 mV), so the row has little margin. Paired scratch runs of the same 30 samples, with device sizes edited in the extracted core, read -2.08 to 1.70 mV with the latch's cross-coupled NMOS at W 0.84 L 0.3 in place of W 0.42 L 0.15, -1.96 to 1.58 mV at W 1.26 L 0.45, and -1.92 to 1.57 mV with the first change and the latch's input PMOS at W 4. In another draw of 30 samples, twice the area of the cross-coupled PMOS raised sigma from 0.68 to 0.76 mV. The latch's cross-coupled NMOS (xm44, xm45) are now drawn at W 0.84 L 0.3, and the 30 samples read -1.29 to 0.96 mV at tt, -1.16 to 1.12 mV at slow and -1.62 to 0.90 mV at fast at 3 sigma (`signoff sim signoff/cradig.toml offset --corner tt,slow,fast` on commit 9540406).
- **Channel LVS after the comparator grew.** The wider latch NMOS made the core 0.36 um taller, and the channel split vref and left a met3 spacing error, because layout/channel.py held the heights of the core's vout and vref runs as numbers. It now reads them from the core's met3 labels, and the channel's LEF is 306.47 um tall.
- **Dark channels of a column 0.47 % of HG FS off the lone channel.** In the channel's met3 corridor nb ran between rld and smp (7.96 and 6.78 fF), pb beside latched_gain (13.1 fF), vth beside clk (18.9 fF) and col beside latched_gain (13.4 fF). In a column nb and pb are shared and loaded eight times, so the kicks of the smp and rld edges decayed slowly, and every dark channel's held sample read 2.33 mV under the lone channel's (bench column in the CI run on f5b3967, against 0.0127 % with the core alone extracted). The corridor and band A are reordered so that nb, pb, vref, vth and col have only a rail, pd or another bias line beside them, and a grounded met3 shield parts the control lines from nb. The extraction gives under 0.4 fF from any control line to nb, pb or col, and 0.35 fF from clk to vth. The channel's ratio at tt moved from 31.973 to 31.922 with the couplings (`signoff run signoff/channel.toml`), and the ratio bench of signoff/cradig.toml reads 31.922 with no mismatch. The column's dark channels read 0.0144 % of HG FS from the lone channel (CI run on ed9ad35).
- **OTA fingers.** The OTA's cascodes (xm5, xm6, xm11, xm12) and its 1:1 mirror (xm9, xm10) went from four fingers to two, with W and L unchanged, so the OTA extracts as 50 devices and the channel as 225 in place of 237. The tail and folding sources keep one finger per bias unit, because the kit picks its model by finger width: at two fingers the tail current rose 18 % at tt and 40 % at slow, the folding current fell 32 and 38 %, and at slow the output branch lost its current. The open-loop gain reads 80.57, 79.22 and 80.28 dB at tt, slow and fast against 79.95, 78.49 and 79.78, and the channel's ratio 31.973 at tt (`signoff run signoff/ota.toml` and `signoff/channel.toml`).
- **Latch-up reach in the OTA.** The 16 um band of cascodes had taps only at its foot, and the one-row mirror and folding rows had them only at their ends, so Magic flagged devices more than 15 um from a tap (LU.2, LU.3). The tall band now has taps at both ends joined on met1, and the mirror and folding rows a tap in the middle.

## Crossings

`make crossings` ran each block's shortest bench at six crossings of the supply, temperature and passive ranges (doc/crossings.md). Every row held at every crossing, so no block was changed and no crossing became a row. The OTA's open-loop gain is the one plan figure missed there: at ff, 1.7 V, 85 C it falls to 61 dB at vout 1.25 V and 49.5 dB at 1.30 V with low passives (60.3 dB at 1.30 V with high passives), against the plan's 74 dB. The high-gain output stops near vth, so the transfer rows hold at that crossing (0.090% of FS, INL 0.045%).

## Noise estimate

The noise row is a stretch row, an estimate from schematic .noise with the extracted core and the sampled kT/C of the hold, at tt (bench noise). Each attempt below was run with `signoff sim signoff/cradig.toml noise --corner tt`, and the loop and OTA benches at slow and fast checked that no row moved past its limit.

- **The estimate used a typed input capacitance.** The reset term took 0.6 pF for the capacitance on vg and the nominal 125 fF unit for the feedback. The bench now measures both by AC at the operating point (658 fF and 126.2 fF at tt), which raised the estimate from 446 to about 475 e- rms.
- **The reset switch's own noise sets a floor.** The per-device breakdown of the reset phase put 61 uV of the 93 uV on vg in the reset switch. With the OTA's output held by a large load, that switch leaves about kT/C of the input capacitance on vg whatever its resistance (Bechen et al., Noise Considerations of Integrators for Current Readout Circuits, Sect. 2.1, Eq. 7). This is about 230 e- rms on its own, more than the 200 e- of the stretch row, so the row can't be met with one sample a frame. Correlated double sampling of the reset level would remove it.
- **Attempt 1, the OTA's NMOS mirror.** The mirror (W=4, L=2) gave 179 uV each of the 349 uV of integration noise, 134 uV of it 1/f. At L=6 (gm/ID 8) integration noise fell to 284 uV and the estimate to 423 e-. L=8 gave 280 uV but phase margin fell to 66.9 deg at fast; L=6 keeps 71 deg.
- **Attempt 2, a larger dedicated load.** 4 pF in place of 2 pF cut the integration noise from 280 to 206 uV, but the ramp lag doubles with it, and frame_charge (2.75% against 3% at tt, taken without flat-field) would then miss. 3 pF leaves too little margin as well. The load stays at 2 pF.
- **Attempt 3, the input pair's gate area.** The pair added about 127 fF to vg at W=40. At W=20 (gm/ID 23) the input capacitance falls to 594 fF, the integration noise to 275 uV and the estimate to 398 e- rms, with A0 of 76.6 dB at slow and phase margin of 72.5 deg at fast.
- **The reset-only load's switch.** A wider switch (W=8) changed the reset noise by under 1%, and a narrow one raised it by 17%. It stays at W=2.

## Model

- **Switch charge at vref read -4.4 fC at slow instead of -0.5 fC.** The bank deck switched gain just after a vout step, while S3 and S4 were still settling, so the plates were 1.2 mV apart. Low-gain agreement read 0.19 % of FS. The deck now switches long after the last move of vout.
- **Model dark frames at zero current.** At fast (3.6 pA of dark current) high-gain agreement read 0.29 % of FS. The model's dark frames now run at the dark current.
- **Sample-switch resistance of 123 MOhm.** smp started low, so the sweep ran with the switch off. smp now starts high.
- **Results of the block decks grew from run to run,** because the decks append to their files. The folder is emptied before each run.

## Sequencer

- **The channel model integrated through reset,** so frames crossing after the window read low gain. The model now tracks whether the integrator was held over each interval.
- **rst_n held low from time zero fired no reset,** because a variable initialiser gives no falling edge, and 27 outputs stayed unknown. The testbenches assert rst_n at time zero with a nonblocking write.
- **Removal misses of -17 ps after the clock tree,** from the rst_n synchroniser to other registers' asynchronous pins. One hold buffer fixed them in the post-CTS repair.

## Column

- **Dark channels 0.17 % of HG FS away from the lone channel (0.20 % at slow).** clk coupled 1.47 fF into nb in every drawn core, where the clk and nb met3 columns of the comparator ran side by side. Each clk edge kicked nb by about 12 mV, and on the column's nb, loaded eight times, the kick decayed in about 140 ns against about 20 ns alone, so every dark vout sampled about 0.8 mV high. A scratch run without that one capacitor read 0.012 %. The comparator now has a grounded met3 column between clk and nb, which the core continues down to its edge, and nb moved 0.8 um east. The extraction gives 0.056 fF from clk to nb, and the column's dark channels read 0.0128 % at tt in a two-frame run with trtol 1 (`signoff sim signoff/cradig.toml column --corner tt` on the drawn core of commit 3641a9a, before the bench was cut to one frame), and 0.0127 % in CI.
- **A column run of 75 CPU-minutes.** Two frames of nine channels took 75 minutes at tt and 80 at slow, and signoff starts the runs of project rows last, so CI took 101 minutes. Nine channels cost about 31 times one channel over the same 22 us (556 s against 17.7 s), with 1.3 times the time points, because each iteration's device load and factorisation grew about 25-fold; two lone channels in one deck already cost 2.6 times one. Three changes bring the run down. The bench column stops after the first frame (70.5 us), since the two-frame run at tt showed every first frame within 0.0012 % of FS of the second one. It sets xtrtol=7, because XSPICE devices make ngspice cut trtol from 7 to 1, and over the first 8 us this took 2384 time points against 3899 and 131 s against 178 s. Its first frame read every channel within 3 uV of the trtol=1 run, and the dark error 0.0127 % against 0.0128 %. It also sits in signoff/column.toml, which CI starts beside the other configurations. The one-frame run took 35 minutes of wall time at tt with the machine loaded, and the two-frame run 103. KLU was tried and ran more than four times slower than Sparse on this circuit.
- **Held samples that followed the output grid.** The first run wrote a 50 ns grid whose points fell on clk edges, so point reads of col depended on the phase. The bench now writes a 10 ns grid and takes the held sample as the mean over four clk cycles.
- **Wake-up count kept at 48 cycles.** The slowest line of the column at slow is a channel's pcas, within 1 mV of its final value 8.2 us after pd_req falls (7.58 us after pd, `make column-slow` on commit 3641a9a), against the 12.6 us that the count gives, so 4.4 us of margin is left. The first frame from ready then differs from the settled frame by 0.0045 % of FS at slow and 0.0018 % at tt (doc/column_tt.md), the dark channels read 0.016 % of FS from the lone one at slow, and the lone channel's wake-up row holds at every corner.

## CI time

CI measured 210 CPU-minutes on a clean clone of a50754d against the 150 we allow, most of it in whole-channel frames. Each cut below was compared with the figures of that run (doc/datasheet.md as generated from it), and none moves a figure by more than the amount stated. The scratch runs named here were `signoff sim` runs of one bench on the tree being changed, with the core extracted and every other block a schematic.

- **A 200 us hold gap in the frame bench.** Between the 0.5 nA frame and the 20 nA frame the frame bench held its sample for 200 us with the integrator in reset, which made the run 429 us long. The frames now run back to back (229 us), and the S/H bench holds a second sample at 0.95 V, a 0.5 nA frame's level, for 200 us with vout at vref, and prints hold_drift_mv from col, as the frame bench did. Row frame_hold_drift now reads that figure. The frame bench's charge figures moved by at most 0.004 % (frame_charge 2.7513 % against 2.7536 % at tt, frame_switch 0.2184, 0.2865 and 0.2088 % against 0.2221, 0.2900 and 0.2072 % at tt, slow and fast).
- **The frame's hold drift was mostly gmin.** The frame bench read 0.0199, 0.0256 and 0.0646 mV at tt, slow and fast (repeated on a50754d with the hold node saved). The S/H bench with ngspice's default gmin and the frame's held level (0.954, 0.927 and 0.989 V) reads 0.0210, 0.0266 and 0.0658 mV, so the two benches agree within 0.0012 mV. The default gmin puts 1e-12 S across each junction on the hold node, which the S/H bench already lowers to 1e-15 S to leave the junctions' own leakage. With it the S/H bench reads 0.0001, 0.0000 and 0.0487 mV, so the row's figure falls by up to 0.026 mV against its limit of 1 mV.
- **trtol of 1 with the co-simulated sequencer.** XSPICE devices make ngspice cut trtol from 7 to 1. The frame and wake-up benches now set xtrtol=14, twice the default, and the transfer, model and ratio benches, which drive the controls from sources, set trtol=14. On one frame-bench run at tt, xtrtol=14 took 22 % fewer iterations than 7 (293,571 against 379,042, 209 s against 270 s side by side), and on one transfer frame trtol=14 took 22 % fewer than 7. Figures against the run before: frame_charge 2.7543 % at tt, frame_switch 0.2230, 0.2788 and 0.2110 %, wakeup 12.625 us and wakeup_vg_hold 0.1915, 0.4826 and 0.1370 mV at every corner (unchanged), transfer at tt with every point within 0.0008 % of FS of trtol=7 (transfer_error 0.0080 against 0.0072 %, hg_inl 0.0128 against 0.0125 %), model_agreement 0.0917 against 0.0930 % of FS at tt, gain_ratio 31.955 to 32.090 at 3 sigma against 31.96 to 32.09, and the column's dark error 0.01262 against 0.01269 % with the wake-up at 12.63 us.
- **A slow ramp in the offset bench.** The offset bench ramped vin across vth at 0.1 mV a strobe for 17 us with a 5 ns step, about 20 s of CPU a run and 90 runs in CI. It now searches over strobe decisions, reading the comparator's output latch (cmp, labelled in the drawn core) after each strobe. The first strobe after win sets cmp on purpose with vin 30 mV above vth, because the gain switch that follows kicks vin by about 90 mV and the preamplifier takes about 1 us to recover, and the gain state moves the trip point by under 0.001 mV. Seven slots of three strobes then halve a 3 mV step each time. Each slot strobes once below the bracket to clear cmp and twice at the trial level, because each decision moves the next strobe's trip point by about 0.2 mV in its own direction (the latch's precharge kick on the preamplifier outputs has not died away 125 ns later). The figure is the middle of a final bracket of 0.094 mV, and the deck prints none when a strobe is not at a rail or the bracket is missing. A run takes about 9 s of CPU (5,100 time points against 10,500). Over the same 30 samples the 3 sigma bounds moved from -1.328 to 1.566 mV to -1.396 to 1.470 at tt, from -1.267 to 1.654 to -1.369 to 1.593 at slow, and from -1.889 to 2.021 to -1.958 to 1.933 at fast, at most 0.1 mV. Single samples moved by up to 0.163 mV. A 0.01 mV-a-strobe ramp with the same history, run for every sample as a reference, agrees with the search within 0.072 mV, and the old ramp read 0.03 to 0.16 mV above it, from its 0.1 mV steps and its lag on a moving input.
- **The supply bench keeps trtol at 1.** Its power-down current at fast, the mean of clocked input currents over 10 us, read 0.62 nA at trtol 1, 2.32 nA at 7 and 3.63 nA at 14, so the power-down figure needs the tight step. The bench is short and keeps ngspice's setting.
- **Saved nodes.** The frame bench no longer saves iin and valid, the transfer frames vout, and the supply bench smp, which nothing read.
- **Maximum step.** A maximum step of 125 ns in place of 50 ns changed one transfer frame's time points by under 0.1 %, since the clock edges set the step: about 80 time points a cycle, most within 1 ns of an edge. Clock edges of 1 ns instead of 0.15 ns saved 9 % of the time points and gear integration took 26 % more, so neither was kept. KLU had not finished that frame after ten minutes, against 41 s with Sparse.
- **Seven runs at once, not eight.** On this machine's 8 cores one transfer frame took 41 s of CPU alone, 37 to 41 s with five to seven copies side by side and about 51 s with eight. CI used to run eight runs of signoff/cradig.toml beside the column's one. It now gives the column one core and the other configurations two fewer than nproc.
- **Result.** `bash .ci/run` on a clean clone of 12d676a took 1237 s of wall time and 127 CPU-minutes, against 1889 s and 210 before, and every configuration ended SIGNOFF PASS. The README gives each bench's minutes from that run.

The low-noise mode's frames made the frame bench's run 554 us long, and CI measured 168 CPU-minutes on a clean clone of 0259b98. The cuts below were compared with that run, and the README gives the run after them.

- **Four times the default truncation tolerance in the transfer, model and ratio frames.** One transfer frame at tt took 35.0 s of CPU at trtol=28 against 41.7 s at 14, side by side. At slow every held sample of the transfer bench moved by at most 26 uV, as a gain change that flat-field takes out, and the near-trip points moved with the probe frame's trip charge (69.6 against 70.0 fC at slow), so the last-strobe point crossed just after the last strobe and stayed at high gain. transfer_error read 0.0081, 0.1381 and 0.0208 % at tt, slow and fast against 0.0077, 0.1289 and 0.0207 %, hg_inl 0.0134, 0.0526 and 0.0106 % against 0.0133, 0.0497 and 0.0106 %, model_agreement 0.0901, 0.0847 and 0.0925 % against 0.0907, 0.0887 and 0.0933 %, and gain_ratio 31.95 to 32.086 against 31.95 to 32.087 (`bash .ci/run` on cb36745 against 0259b98). The ratio at tt with no mismatch read 32.017 at both settings.
- **Not for the co-simulated benches.** xtrtol=20 and 28 in the frame bench stopped it with time-reversal errors in the Icarus shim (46 and 5 of them at tt), since a step that ngspice rejects after the shim has moved on asks Icarus to go back in time. The frame, wake-up, supply and column benches keep their settings.
- **Not for the offset bench.** trtol=14 there moved single samples by up to 0.1 mV (0.98 against 1.08 mV at fast), so its decisions need the default.
- **Not for the core's ratio.** A maximum step of 5 ns in place of 1 ns moved the core's ratio from 32.028 to 32.118 at tt.
- **Two frames in the wake-up bench.** The bench ran three frames after ready and took the third as settled. On 0259b98 the second and third frames read within 1 nV of each other at tt, so the run now stops after the second (140 us against 193 us), which it takes as settled. wakeup and wakeup_vg_hold are unchanged (12.625 us, 0.191 mV at tt).
- **The loop bench keeps the standard mode's loops.** Copies with the reset-only load kept on in integration read 89.6 and 87.5 deg at tt, 89.6 and 87.7 at slow and 89.5 and 87.0 at fast, at high and low gain (CI run on 0259b98), well above the 72.6 deg of the standard low-gain loop, and cost about 2 CPU-minutes a run of CI. They were taken out again.
- **Clock edges.** Clock edges of 1 ns took 1 % less CPU than 0.15 ns, and a smooth clock with no breakpoints took 49 s against 37 to 41 s alone, so the clock stays as it is.
- **A slower machine.** One transfer frame took 37.1 s of CPU alone, and 48 to 51 s alone an hour later, and 41 to 48 s with two to seven copies side by side in between. The CI run after the cuts measured 170 CPU-minutes, with the offset and coreratio benches, whose circuits did not change, 21 and 25 % slower than in the run on 12d676a. The budget is missed as measured, and signoff/pending lists it.
- **The same benches on a faster day.** `bash .ci/run` on a clean clone of 0f6a25f, which differs from cb36745 only in documents, took 110 CPU-minutes and 1325 s of wall time, with every row's figure as in the run on cb36745 (doc/datasheet.md made again from its reports came out the same). One transfer frame took 22 to 25 s of CPU alone that day. The bench minutes of both runs are in the README; the budget is met as measured on 0f6a25f, and its margin is about the spread between the two days.

The drawn leaves and the channel's wiring raised CI to 198 CPU-minutes on a clean clone of f3d927e and 227 on 0d66d08. One transfer frame of the extracted channel took 46.7 s of CPU alone on the day of the cuts below, against 58 s with seven copies side by side in the CI run on f3d927e. Each cut was compared with the figures of that run or of a scratch run named beside it.

- **reltol 5e-4 in the transfer, model and ratio frames.** The configuration's reltol of 1e-4 holds every other bench. On the transfer bench's 18 frames of the CI run on f3d927e, run again with only reltol changed, held samples moved by at most 45 uV at tt and 40 uV at slow, the trip charge not at all, and transfer_error read 0.0089 and 0.1321 % at tt and slow against 0.0102 and 0.1249 %, hg_inl 0.0135 and 0.0512 % against 0.0136 and 0.0484 %. At 3e-4 the samples moved as far (31 and 48 uV). One frame took 29.1 s at 5e-4, 33.0 s at 3e-4 and 45.8 s at 1e-4, as four runs side by side. Six ratio samples at tt moved by at most 0.0012. The model bench's frames are the transfer bench's deck, so they follow it.
- **Not for the co-simulated benches.** reltol 3e-4 and 5e-4 in the frame bench at tt stopped it with time-reversal errors in the Icarus shim, as xtrtol above 14 does.
- **Not for the offset bench.** At reltol 5e-4, 11 of the 30 samples at fast printed no offset, because a strobe left cmp off its rails or the bracket was lost.
- **Device bypass.** `.option bypass=1` took 20 % less CPU on one transfer frame, but moved the held sample by 4.5 mV. Gear integration took 14 % more. Neither is used.
- **OTA fingers.** Twelve fewer extracted devices in every channel (above).
- **Result.** `bash .ci/run` on a clean clone of ed9ad35 took 1965 s of wall time and 192 CPU-minutes, and every configuration ended SIGNOFF PASS. The transfer bench took 35.3 minutes against 50.6 on f3d927e and the ratio bench 8.8 against 11.7, while the benches that no cut touched took 15 % longer, so the machine was slower that day. The budget is missed as measured, and signoff/pending lists it.

## Absolute gain

Row frame_charge reads the charge of a high-gain and a gain-switched frame with the nominal 125 fF unit and ratio 32, so every gain error of the chain shows in it. It read 2.75 % against 3 % at tt, and the model bench's parameters at tt account for it (`signoff sim signoff/cradig.toml modelcurve --corner tt`, on a50754d):

| Term | Before | After |
|---|---|---|
| Feedback unit with its wiring | 126.32 fF, reads -1.05 % | 122.85 fF, reads +1.75 % |
| S/H slope, col against vout | 0.98673, -1.33 % | 0.98673, -1.33 % |
| Ramp lag with the hold, over 50 us | 215.0 ns, -0.43 % | 219.8 ns, -0.44 % |
| Product | -2.78 % | -0.04 % |
| frame_charge at tt (HG, LG) | 2.75 % (-2.75, -2.54) | 0.23 % (-0.01, +0.23) |

- **A follower closer to unity gain was tried first.** In a scratch DC sweep of the follower and its sink at tt, col follows the hold with a slope of 0.9848. The follower's own output conductance (1.36 uS) and the sink's (0.37 uS) against its gm of 114 uS set it, since the follower's drain sits at vdda while its source moves. L 1 at W 96 raised the slope to 0.9864, and with a sink of twice the length to 0.9876, for twice the gate area on the hold, which would move frame_charge by about 0.3 % of the 1.3 % needed. A drain that follows the source would need a second device in the isolated well. The follower stays as it is.
- **The unit is sized for the chain.** Every MiM unit of the bank is now 7.64 um square (121.4 fF by the kit's model, 122.9 fF with the feedback unit's wiring), in place of 7.75 um (124.8 fF, 126.3 fF). The array keeps its pitch of 11.05 um, so the channels between units widen from 3.30 to 3.41 um and no wire moves. DRC and LVS are clean, and the extraction gives 1.37 fF from vg to vout (1.38 fF before). On the extracted core the core's ratio reads 32.028 at tt with no mismatch (`signoff sim signoff/core.toml coreratio --corner tt --samples 0`), and frame_charge 0.23 % at tt, frame_switch 0.24 % (`signoff sim signoff/cradig.toml frame --corner tt`). At slow the high-gain full scale falls from 72.0 to 70.0 fC against 50 fC, and to 53.0 fC (from 54.5) at the crossing of slow transistors, 1.7 V, -40 C and low passives (`signoff sim tools/crossings.toml fullscale --corner ss_cold_lowrc`). The low-gain full scale stays at the largest charge tested, 2.64 pC. Phase margin is 72.5 deg at fast, as before.
- The unit moves with the capacitor corner (about +11 % and -11 %), so frame_charge stays a tt row and frame_switch holds the corners.

## Low-noise mode

The mode's figures here are from `signoff sim signoff/cradig.toml BENCH --corner C` on the tree of commit f516d60 (extracted core, every other block as its schematic), unless another run is named. The CI run is in the README.

- **The reset-only load's switch turned off up the ramp.** The single nfet_01v8_lvt (W 2, L 0.15) reads 1.73 kOhm at vref at slow but 5.7 MOhm at 1.35 V, and 142 kOhm at fast, in a scratch DC sweep. Held on through a low-noise frame, it would have let the 8 pF go partway up the ramp. The noise bench's low-noise decks, rerun with that switch at tt, gave a loop time constant of 153 ns in place of 693 ns and an estimate of 298 e-. The switch is now a transmission gate, the same NMOS beside a pfet_01v8_lvt W 8, L 0.35, which reads 2.94 kOhm worst over 0.75 to 1.35 V at slow (row load_switch_ron, at most 5 kOhm). In the same sweep a 4 um PMOS gave 5.0 kOhm, and both devices at twice the width 2.2 kOhm. The NMOS keeps its size, because the standard mode's reset noise depends on the resistance near vref (1.62 kOhm now against 1.73).
- **A gain-switched frame reads 1.3 to 1.5 % above its standard frame.** Row lownoise_vs_standard reads 1.35, 1.49 and 1.26 % at tt, slow and fast for the 20 nA frame, against 2 %, and -0.24, -0.44 and -0.13 % for the 0.5 nA frame. The reset sample is read at high gain with about 0.77 us of lag at tt and the signal at low gain with about 0.2 us, so the difference of the two lags stays in the charge (+1.11 % at tt in the model, doc/model_lownoise.md). The high-gain frames lose the lag of the standard frame (+0.44 %) and take the kick when smp rises at cycle 208 with the hold at the reset level (-0.68 % at tt). Both are gain errors that flat-field removes, so the design is left as it is.
- **The kick at cycle 208 is larger at slow than planned.** The model gives -0.86 % of the high-gain signal at slow, against the plan's 0.5 to 0.7 %, because the loop with 11.3 pF on vout is slower there (0.83 us). It is a gain error and needs no change.
- **Memory of the last frame.** The dark frame after the 1.1 nA frame reads within 0.0023, 0.019 and 0.0018 mV at vout at tt, slow and fast of the dark frame after a dark frame (row lownoise_memory, 0.1 mV), since smp rises four cycles before rst falls.
- **signoff took the memory figure for a unit slip.** At fast, 0.0018 mV against a limit of 0.1 mV was reported as not measured. The frame bench now names lownoise_memory_mv in as_printed.
- **Noise estimate.** The noise bench reads 172 e- at tt in low-noise mode: 157 e- of integration noise weighted by 4 sin^2(pi f T) with T = 47.5 us, 69.5 e- of the hold's kT/C from two samples, and 8.9 e- of reset noise left unsettled at the reset sample, with the loop's time constant measured at 693 ns. The integration term is above the plan's 146 e-, since about 7.5 % of the weighted power lies above 10 MHz, which the estimate counts up to 10 GHz without the sample switch's band limit.
- **CPU.** The frame bench runs 554 us in place of 229 us and took 7.0 minutes at tt with a few other runs on the machine, against about 2.7 before.
