# CRADIG

CRADIG is a dual-gain photocurrent integrator hard macro for an industrial line-sensor chip, in SKY130 at 1.8 V. One channel turns a photodiode current of 20 pA to 30 nA, integrated over a 50 us frame, into a held voltage on a 2 pF column line and a gain bit. A capacitive-feedback integrator (CTIA) starts every frame at high gain on one unit capacitor, sized so that the held sample reads 8 mV/fC as a 125 fF unit would. An auto-zeroed comparator watches its output, and when the output crosses the threshold a latch switches 31 more unit capacitors, held uncharged until then, across the feedback unit. The charge on the virtual ground is conserved, so the gain drops by 32 in the middle of the frame and nothing is lost. A sample-and-hold, a beta-multiplier bias and a SystemVerilog sequencer complete the channel. A low-noise mode puts the reset level on the column as well as the signal, so that the column's converter can subtract them (correlated double sampling).

## Block diagram

```
             vref                       vth
              |                          |
 iin  +------(+)----------+       +------+------------------+
 PD --+ vg  OTA  vout ----+-------> comparator (AZ caps,     |
      |  (folded cascode) |       |  preamp, latch)         |
      +--| Cu |-----------+       +--> gain latch --> bank drivers
      +--| 31 Cu bank, S1..S4 |---+          |
      +--[ reset switch ]-----+   latched_gain
                              |              v
                              +--> S/H: switch, 1 pF, follower --> col (2 pF)
 bias: beta multiplier, start-up, power-down --> nb pb (each OTA makes its own ncas pcas)
 sequencer (SystemVerilog, vccd): pd rst rld az win smp gain valid rvalid ready  <-- clk rst_n pd_req start lownoise
```

## Results

Figures are from `signoff run` on every configuration in a `bash .ci/run` on a clean clone of commit ed9ad35 on this machine, which ended with every configuration `SIGNOFF PASS`. Every bench that places a channel simulates the capacitance-only extraction of the whole drawn channel (core, OTA, loads and S/H with the wiring between them) and of the drawn bias, and every bench of one block simulates that block's own extraction. Worst of the row's corners (tt: 1.8 V, 25 C; slow: ss, 1.7 V, -40 C, high R and C; fast: ff, 1.9 V, 85 C, low R and C). Rows of the specification are judged in the standard mode. doc/datasheet.md holds every row at every corner, generated from that run.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Frame charge error (whole channel from power-down) | at most 3 % | 0.54 % | tt | extracted channel and bias |
| Gain-switched frame against high-gain frame | at most 2 % | 0.74 % | tt | extracted channel and bias |
| Transfer error, 20 pA to 30 nA | at most 1 % of FS | 0.126 % of FS | slow | extracted channel and bias |
| High-gain INL, endpoint fit | at most 0.3 % of HG FS | 0.049 % | slow | extracted channel and bias |
| Low-to-high gain ratio, whole integrator, 30 mismatch samples | 31.68 to 32.32 at 3 sigma | 31.86 to 31.97 | tt | extracted channel and bias |
| Low-to-high gain ratio, channel alone, no mismatch | 31.68 to 32.32 | 31.922 | tt | extracted channel |
| Low-to-high gain ratio, core alone, 30 mismatch samples | 31.68 to 32.32 at 3 sigma | 31.964 to 32.086 | tt | extracted core |
| Comparator offset after auto-zero, 30 samples | within 3 mV at 3 sigma | -1.62 to 1.12 mV | fast | extracted core and bias |
| Wake-up from power-down | at most 20 us | 12.6 us | every corner | extracted channel and bias |
| Analog supply, active | at most 40 uA | 26.7 uA | tt | extracted channel and bias |
| Analog supply, power-down with clk running | at most 100 nA | 0.56 nA | fast | extracted channel and bias |
| High-gain full scale | at least 50 fC | 69.5 fC | slow | extracted channel and bias |
| Low-gain full scale within 1 % | at least 1.6 pC | 2.64 pC (largest tested) | slow | extracted channel and bias |
| Phase margin, OTA loops and preamplifier in auto-zero | at least 60 deg | 71.0 deg | fast | extracted leaves (preamplifier: schematic) |
| Bias start-up | at most 10 us | 2.94 us | slow | extracted bias and OTA |
| Bias start-up under the column's eight OTAs | at most 10 us | 5.91 us | slow | extracted bias |
| Model against transistors, after each one's dark frame | at most 0.5 % of FS | 0.263 % of FS | fast | model and extracted channel |
| Model's high-gain INL over 200 currents | at most 0.3 % of HG FS | 0.063 % | slow | model |
| OTA open-loop gain over vout 0.75 to 1.25 V | at least 77 dB | 79.2 dB | slow | extracted OTA |
| S2 on-resistance over vout 0.75 to 1.35 V | at most 15 kOhm | 1.72 kOhm | slow | extracted core |
| Sample switch on-resistance over 0.75 to 1.35 V | at most 200 kOhm | 57.4 kOhm | slow | extracted S/H |
| Held sample's drift over 200 us between frames | at most 1 mV | 0.076 mV | fast | extracted S/H |
| Sequencer testbench failures, reset unknowns | 0, 0 | 0, 0 | | RTL in Icarus |
| Routed sequencer: violations, worst slack slow, fast | 0, at least 0 ns | 0, 0.168 ns, 0.110 ns | | OpenROAD flow on sky130hd |
| Column wake-up to a good first frame | at most 20 us | 12.63 us | tt | extracted channels and bias |
| Column dark channels against a lone channel | at most 0.1 % of HG FS | 0.0144 % | tt | extracted channels and bias |
| DRC (KLayout deck and Magic) and LVS of every drawn cell | zero errors, match | clean, match | | layout |
| Input noise, estimate (stretch), standard mode | at most 200 e- rms | 403 e- rms, missed | tt | extracted channel and bias, kT/C from the model |
| Low-noise mode: input noise, estimate | at most 200 e- rms | 174 e- rms | tt | extracted channel and bias, kT/C from the model |
| Low-noise mode: charge with the nominal unit and ratio | at most 3 % | 1.61 % | tt | extracted channel and bias |
| Low-noise mode: charge against the standard frame, scaled by 47.5/50 | at most 2 % | 1.63 % | slow | extracted channel and bias |
| Low-noise mode: dark frame after a frame near full scale | at most 0.1 mV at vout | 0.052 mV | slow | extracted channel and bias |
| Reset-only load's switch over vout 0.75 to 1.35 V | at most 5 kOhm | 2.94 kOhm | slow | extracted loads |

The last five rows are the project's own, on the low-noise mode. Every configuration ends `SIGNOFF PASS`: signoff/cradig.toml (the channel), signoff/column.toml (the column), signoff/core.toml (the drawn core), signoff/channel.toml (the drawn channel and its LEF), and the leaves' own signoff/ota.toml, load.toml, sh.toml and bias.toml. `signoff/pending`, which CI prints, holds the stretch row noise of the standard mode and the CPU budget, which this run missed (below). The four planted faults are caught in the same run (3 of 3 in signoff/cradig.toml, 1 of 1 in signoff/core.toml). The S/H's two circuit faults are patches of its layout, and the late-window fault gave 72 testbench failures on a patched copy of the low-noise sequencer. The rows moved when the leaves were drawn and the channel's wiring came into the benches. Against the run on cb36745, whose benches simulated the extracted core with every other block a schematic, frame charge reads 0.54 % against 0.23 %, the model's agreement 0.263 % of FS against 0.092 %, with the high-gain frames of the model bench reading 9 to 12 mV under the transistors at col, and the whole integrator's ratio 31.86 to 31.97 against 31.95 to 32.09. The causes of the failures met on the way are in doc/design_notes.md. The blocks' shortest benches were also run once at six crossings of the supply, temperature and passive ranges (`make crossings`, doc/crossings.md, on commit df27081, with the 7.75 um unit and the schematic leaves), where every row held; with the 7.64 um unit the high-gain full scale at slow transistors, 1.7 V, -40 C and low passives reads 53.0 fC (`signoff sim tools/crossings.toml fullscale --corner ss_cold_lowrc`).

Ports, operating conditions and frame timing are in doc/datasheet.md.

## Low-noise mode

In low-noise mode every frame puts two samples on col, the reset level 2.5 us after rst falls and the signal 47.5 us later, and the column subtracts them. The reset switch's noise and injection are in both samples and cancel, so the noise estimate falls from 395 to 172 e- rms at tt. The 8 pF reset-only load stays on vout through the frame and band-limits the integrator, and its switch is a transmission gate that passes the whole output range. The standard mode is unchanged cycle for cycle.

| Port | Dir | Function |
|---|---|---|
| lownoise | in | Mode of the requested frame (1 = low noise), registered with start, so a change takes effect at the next frame |
| rvalid | out | The reset sample of a low-noise frame is held on col |
| valid | out | The signal sample and its gain bit are held |

A low-noise frame is 217 cycles of 250 ns.

| Cycles | rst | rld | az | win | smp | col holds |
|---|---|---|---|---|---|---|
| 0 to 11 | 1 | 1 | 1 in 2 to 5 | 0 | 0 | last frame's signal sample, valid high |
| 12 to 15 | 1 | 1 | 0 | 0 | 1 | tracks vout |
| 16 to 25 | 0 | 1 | 0 | 0 | 1 | tracks vout |
| 26 to 191 | 0 | 1 | 0 | 1 | 0 | reset sample, rvalid high |
| 192 to 207 | 0 | 1 | 0 | 0 | 0 | reset sample, rvalid high |
| 208 to 215 | 0 | 1 | 0 | 0 | 1 | tracks vout |
| 216 | 0 | 1 | 0 | 0 | 0 | signal sample, valid high |

The charge read is Q = Cu G_g (N_g dVs - dVr), where dVs and dVr are each sample's change from the low-noise dark frame of the same gain, N_g = 1 or 32 by the gain bit, and G_g is that gain's flat-field gain. The reset sample is always taken at high gain. The ramp lag cancels between two samples of one gain, while a gain-switched frame keeps about 1 % of its charge as a gain error, and the hold's kick when smp rises at cycle 208 leaves 0.5 to 0.9 % at high gain (doc/model_lownoise.md). Flat-field removes both.

| Noise term, estimate at tt (e- rms) | Standard mode | Low-noise mode |
|---|---|---|
| Reset | 329 | 8.9, not settled at the reset sample; the rest cancels |
| Integration | 213 | 157, weighted by 4 sin^2(pi f T), T = 47.5 us |
| Hold kT/C | 49 | 70, two samples |
| Total | 395 | 172 |

![Low-noise frames at tt](doc/lownoise_tt.png)

The frame bench runs six low-noise frames after its standard frames in the same run, at every corner. At tt the charge read with the nominal unit is within 1.59 % (the gain-switched frame, whose lag difference reads high), each lit frame is within 1.49 % of the standard frame of its gain at every corner (the worst at slow), and the dark frame after a 1.1 nA frame reads within 0.019 mV at vout of one after a dark frame (slow). The model carries the mode, and `make model-curve` records its curve over 200 currents at each corner (doc/model_lownoise.md, INL at most 0.083 % of HG FS at slow).

## Drawn channel

![Drawn channel](doc/channel_layout.png)

cradig_channel is one hard macro of 100.655 x 306.47 um, as wide as the core with its guard, so that channels abut at a pitch of 100.655 um in a column. layout/channel.py places the core at the top, the OTA and the S/H in a row under it, and the loads at the bottom, and draws the wires between them. vg runs on met4 from the core down to the iin pin and up to the OTA's vinn, with a grounded met4 shield beside it, and vout runs on met4 along the east side, so that the two lanes never run side by side. The extraction gives 1.393 fF from vg to vout against 1.367 fF for the core alone. All pins sit on the south edge: iin on met4 and the other fifteen on met3, within 14.2 um of the west corner. The bias stays a block of the column, beside the channels.

lef/cradig_channel.lef is written by layout/channel.py with the GDS (`make layout`), and signoff/channel.toml checks that the committed copy is the one that the script writes. It has every pin on its metal and obstructs li1 and met1 to met5 over the whole macro, MiM arrays included, apart from the pin stubs, so that a chip's power grid is never routed over vg or the capacitors.

Every analog block is drawn by a short gdstk script in layout/, which reuses the core's transistor rows (rows.py) and MiM unit (mim.py), and has a configuration of its own with DRC, LVS and one row on that block alone:

| Cell | Layout | Size (um) | Row of its own configuration | Extracted, tt, slow, fast |
|---|---|---|---|---|
| cradig_ota | layout/ota.py | 44.87 x 43.65 | lowest open-loop gain over vout 0.75 to 1.25 V, at least 77 dB | 80.57, 79.22, 80.28 dB |
| cradig_load | layout/load.py | 84.68 x 74.92 | reset-only load's switch over vout 0.75 to 1.35 V, at most 5 kOhm | 1.14, 2.94, 0.80 kOhm |
| cradig_sh | layout/sh.py | 35.73 x 29.69 | sample switch's on-resistance, at most 200 kOhm | 16.0, 57.4, 10.5 kOhm |
| cradig_bias | layout/bias.py | 43.3 x 26.5 | start-up under the column's eight OTAs, at most 10 us | 3.16, 5.91, 2.66 us |
| cradig_channel | layout/channel.py | 100.655 x 306.47 | gain ratio at tt, 31.68 to 32.32 | 31.922 |

The figures are from the configurations signoff/ota.toml, load.toml, sh.toml, bias.toml and channel.toml in `bash .ci/run` on a clean clone of commit ed9ad35. Each cell is DRC clean in the kit's KLayout deck and in Magic, and matches its schematic in LVS.

- OTA: the input pair in common centroid (ABBA) with dummies at the north edge, where vinn's two inner gates rise on met1 straight to the pin, the folding sources and the NMOS mirror interdigitated, and the cascode-bias branches beside them.
- Loads: 2 pF and 8 pF as four and sixteen MiM units of about 15.7 um on one vssa plate (the kit's MiM is at most 30 um a side), and the reset-only load's transmission gate and buffers in one row.
- S/H: the 1 pF hold as one MiM unit, the follower in a deep n-well with its p-well tied to col, its sink, and the sample switch in the logic row.
- Bias: the beta multiplier's 1:8 pair in common centroid, the mirrors matched, the res_high_po resistor in two bars with dummies, and the start-up apart.

signoff/cradig.toml and signoff/column.toml list the extracted channel, so every bench that places a channel simulates the whole extraction with the wiring and its couplings, and every bench of one block simulates that block's own extraction. We chose this over writing the wiring's parasitics into a netlist of their own by measuring one supply bench (20 us of power-down and one frame, tt) on each netlist, with the runs side by side:

| Blocks extracted | CPU s | Against the core alone | Time points |
|---|---|---|---|
| Core alone, every other block a schematic | 100 | | 56,305 |
| Core and bias | 110 | +10 % | 56,253 |
| Core and OTA | 122 | +22 % | 55,942 |
| Core and loads | 103 | +3 % | 56,297 |
| Core and S/H | 107 | +7 % | 56,308 |
| Every leaf, no wiring between them | 127 | +27 % | 56,002 |
| Whole channel with its wiring, and the bias | 145 | +45 % | 62,132 |

These are single-threaded ngspice runs of the deck that `signoff sim signoff/cradig.toml supply --corner tt` wrote on commit 714ddd4, with the cells swapped, seven side by side. Device evaluation took 85 % of the analysis time, so the cost follows the count of extracted devices: the OTA's 17 devices extracted as 62 fingers, and as 50 since its cascodes and mirror were cut to two fingers each. The wiring adds 11 % more time points.

The whole channel took 14 % more CPU than the leaves' own extractions with no wiring, and the wiring netlist would have added its own elements to the leaves' cost and a generator to the build. The channel configuration's ratio reads 31.922 at tt, as does the ratio bench of signoff/cradig.toml with no mismatch (`signoff sim signoff/cradig.toml ratio --corner tt --samples 0`).

## Drawn core

![Drawn core](doc/core_layout.png)

The core is drawn by layout/core.py with gdstk and is 100.7 x 158.7 um. The bank is a 9 by 7 array of 7.64 um square MiM units (121.4 fF by the kit's model): the feedback unit at the centre, 31 bank units and three inner dummies placed so that the bank's centroid falls exactly on the feedback unit, and a ring of dummies. Every unit carries the same narrow met4 top plate and strap. The switches sit below the bank with the reset switch under the feedback unit's vg and vout lanes, and the comparator sits to the east with its preamplifier pair, offset caps and latch mirrored about one axis. The extraction gives 1.37 fF from vg to vout, most of it the plate term that every unit shares. `make layout` builds build/gds/cradig_core.gds, and `make doc/core_layout.png` redraws the picture.

## Model

model/cradig_model.py follows the integrator's equations: finite OTA gain against vout and the ramp lag, the gain switch with charge conserved over the measured bank and the switch's own charge, MiM mismatch, the comparator's offset, delay and falling-edge strobes while win is high, leakage into vg and the hold, the S/H transfer, and the shot and kT/C terms, in both modes. Its parameters come from block simulations that its bench runs at the corner, on the same netlists as every other bench (the extracted core included). The bench `model` then runs six whole-channel frames of its own, a dark frame and two currents at each gain, and compares the two transfer curves after each has subtracted its own dark frame. They agree within 0.222 % of FS at tt, 0.195 % at slow and 0.263 % at fast (CI run above, the extracted channel and bias), against 0.5 %. The bench `modelcurve` runs only the block simulations and the model's own curves over 200 currents, and row model_hg_inl holds the model's high-gain INL to 0.3 %. Longer records are make targets: `make model-curve` (doc/model_transfer.md and doc/model_lownoise.md), `make model-ratio` (1000 mismatch draws, doc/model_ratio.md) and `make model-inl` (INL against integration time checked against the reference's Eq. 18, doc/model_inl.md).

## Sequencer

rtl/cradig_seq.sv holds the wake-up count and the frames of both modes. tests/logic/ holds a self-checking testbench around a behavioural model of the channel, which checks both frame tables cycle by cycle, the gain bit, valid and rvalid, ready after the count, lownoise changes between and inside frames, pd_req and rst_n inside frames of both modes, start held and start during wake-up, and a reset test that counts every unknown or floating output. Both run in Icarus as the bench `logic` (18263 cycle checks over 70 frames, 36 of them low-noise, no failure, no unknown output). flow/ takes the sequencer through the stock OpenROAD flow on sky130hd with the slow and fast Liberty and a 5 % derate, and the bench `flow` reads the routed design's violations and worst slack at both corners from the flow's reports. `make logic` and `make flow` run them alone.

## Column

netlist/cradig_column.spice is eight channels, each its own instance, on one cradig_bias. Only nb and pb are shared, because each channel's OTA makes its own cascode gates from mirrored current. bench/column_circuit.spice holds the column beside a lone channel with its own bias, supply and references, with one sequencer driving both, four dark channels, two that switch gain (30 nA and 3 nA) next to dark ones, and high-gain channels at 0.8 nA and 20 pA. The bench `column` of signoff/column.toml runs it from power-down through the first frame after the wake-up count. It holds the dark channels to the lone channel, and counts the wake-up as met when that frame's dark channels are within the transfer row's 1 % of FS of the lone channel and every gain bit is the one its charge calls for. The bench `column_long` runs a second frame as the settled reference of the first one for every channel, lit ones included. `make column-tt` and `make column-slow` run it and write doc/column_tt.md and doc/column_slow.md.

A longer column loads the shared bias lines and the references in proportion to its length. Each channel puts 34 um2 of gate on nb and 72 um2 on pb, about 0.2 pF and 0.4 pF, while the bias's output branches stay at 0.5 uA, so the settling of nb and pb after power-down grows about linearly with the channel count. Eight channels settle within 1 mV in 3.8 us at tt (bench column in the CI run on b9efb14, schematic with the extracted core), against the 12.6 us that the wake-up count gives. The references see every channel's reset and gain switch at the same clock edges. Through the bench's 500 Ohm and 20 pF, eight channels move vref by 0.62 mV at most, and the dark channels still read within 0.013 % of FS of the lone one. We expect the step to grow with the channel count times the source impedance, so a column of 64 channels wants about 60 Ohm at vref, or a buffer for each group of eight, and a bias for each group of about twelve channels, or a longer count, keeps the wake-up inside the count at slow, where eight channels settle in 7.6 us (doc/column_slow.md).

## Running it

On a fresh machine of this project's kind, from the repository's root:

| Job | Command |
|---|---|
| Main job: the frame bench at typical in both modes, with build/frame_tt.png and build/lownoise_tt.png (about 7 minutes) | `make main` |
| Tests | `make test` |

Both install the Python packages of `requirements.txt` and build the corner headers, the sequencer and the drawn core's GDS first. `bash .ci/run` runs the tests and then `signoff run` on every configuration in `signoff/`. Longer sweeps are make targets of their own: `make gmid` writes the gm/ID tables under build/gmid, and `make crossings` runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.md (19 minutes of wall time and 119 CPU-minutes on 8 cores, on commit df27081).

The project needs these tools on the machine: ngspice 45 with its Icarus co-simulation (`ivlng`), Icarus Verilog 13, Magic, Netgen and KLayout (which signoff runs for DRC, LVS and extraction), the stock OpenROAD flow for the sequencer, Python 3.11 with gdstk from PyPI, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Run times

`bash .ci/run` on a clean clone of commit ed9ad35 took 1965 s of wall time and 192 CPU-minutes on 8 cores, and every configuration ended `SIGNOFF PASS`. That is over the 150 CPU-minutes we allow, and signoff/pending lists it. signoff/cradig.toml took 1646 s of wall time and 150 CPU-minutes on six cores, signoff/column.toml 1955 s and 33 CPU-minutes on its own core beside it, signoff/core.toml 94 s and 8.5 CPU-minutes, and the channel's and leaves' configurations under a minute each. CI prints the minutes of each bench's runs (tools/run_times.py, each single-threaded run's wall time from its command file to its last output). The run on f3d927e is the first with the drawn leaves and channel, and the run on 0f6a25f the last with only the core drawn:

| Bench | Runs | Minutes on ed9ad35 | Minutes on f3d927e | Minutes on 0f6a25f |
|---|---|---|---|---|
| frame (four standard and six low-noise frames) | 3 | 36.5 | 33.4 | 17.3 |
| transfer (18 frames at each corner) | 3 | 35.3 | 50.6 | 24.4 |
| column (nine channels, 70.5 us) | 1 | 32.5 | 30.8 | 21.9 |
| offset (30 mismatch samples at each corner) | 90 | 17.0 | 14.6 | 8.7 |
| model (block runs and 6 frames at each corner) | 3 | 16.2 | 18.4 | 9.6 |
| wakeup | 3 | 9.9 | 7.8 | 3.5 |
| ratio (30 mismatch samples) | 30 | 8.8 | 11.7 | 5.8 |
| supply | 2 | 7.0 | 5.5 | 2.6 |
| loop | 3 | 6.3 | 5.4 | 4.0 |
| coreratio (signoff/core.toml, 30 mismatch samples) | 30 | 4.3 | 4.0 | 3.0 |
| fullscale | 1 | 3.5 | 2.8 | 1.3 |
| modelcurve | 3 | 2.5 | 1.9 | 1.5 |
| flow | 1 | 2.3 | 1.7 | 1.7 |
| faults (four) | 4 | 2.5 | 2.0 | 1.3 |
| the leaves' and the channel's rows | 13 | 0.6 | 1.0 | |
| switch, startup, noise, sh, logic | 11 | 0.8 | 0.6 | 0.2 |
| all runs | 201 | 186.2 | 192.4 | 107.0 |

The drawn leaves and the channel's wiring cost about 45 % more CPU a whole-channel frame (the table under Drawn channel). Two cuts followed the run on f3d927e, with the figures they moved in doc/design_notes.md: the transfer, model and ratio frames run at reltol 5e-4 in place of 1e-4, and the OTA's cascodes and mirror have two fingers each, so the channel extracts as 225 devices in place of 237. The transfer bench fell from 50.6 to 35.3 minutes and the ratio bench from 11.7 to 8.8. The benches that neither cut touched (frame, offset, wakeup, supply, loop, coreratio and fullscale) took 15 % longer than on f3d927e, so the machine ran slower on the day of the run on ed9ad35. At the speed of the f3d927e run the benches would have taken about 162 minutes. Runs on clean clones of 5c39116, which differs from ed9ad35 only in documents, and of 56948e0, whose channel script reads the core's labels through one helper and draws the same GDS and LEF, took 1918 s and 191 CPU-minutes and 1815 s and 176 CPU-minutes, and every figure came out the same. A run on a clean clone of 8ecd5b4, which differs from 56948e0 only in documents, took 2459 s of wall time and 231 CPU-minutes (224.5 minutes of bench runs, among them frame 51.2, transfer 48.1 and column 40.8), every configuration ended `SIGNOFF PASS` with the four faults caught, and the datasheet's results made again from its reports came out the same as from the run on ed9ad35. The co-simulated benches (frame, wake-up, supply and column) can't take a looser reltol, because the Icarus shim then sees time reversals, and the offset bench's decisions can't either.

The machine's speed varies from day to day. Commit cb36745 differs from 0f6a25f only in documents, and its run took 1748 s of wall time and 170 CPU-minutes, over the 150 CPU-minutes we allow; one transfer frame took 37 to 51 s of CPU alone on that day and 22 to 25 s on the day of the run on 0f6a25f. A later run on a clean clone of 055aaa0, whose measurement code was rearranged without changing a figure, took 1580 s and 126 CPU-minutes, every configuration ending `SIGNOFF PASS` with the same figures. The run on 12d676a, before the low-noise mode, took 1237 s and 127 CPU-minutes. The mode adds about 15 minutes at the speed of the cb36745 run and about 9 at that of the 0f6a25f run, nearly all in the frame bench, whose run grew from 229 to 554 us. The cuts made with the mode are in doc/design_notes.md with the figures they moved: the transfer, model and ratio frames take four times the default truncation tolerance (about a sixth less CPU), the wake-up bench runs two frames after ready instead of three, and the loop bench keeps only the standard mode's loops. The co-simulated benches keep xtrtol=14, because 20 and 28 stop the frame bench with time-reversal errors in the Icarus shim.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One block a file: bias, OTA, capacitor bank, switches, comparator, vout loads, S/H, and the core, channel and top levels |
| rtl/ | The sequencer and its vector wrapper for ngspice's d_cosim |
| bench/ | ngspice benches, the bench photodiode, supplies and the co-simulated sequencer |
| cradig/ | Measurement code of the benches, and the command benches (transfer, noise) |
| signoff/ | The configurations (cradig.toml for the channel, column.toml for the column, and one for each drawn cell: core, ota, load, sh, bias and channel), the locked limits and the pending list |
| layout/ | The gdstk scripts of the drawn cells: MiM unit, transistor rows, bank, switches, comparator, core, OTA, loads, S/H, bias and the channel, which also writes the channel's LEF |
| lef/ | The channel's LEF, written by layout/channel.py |
| model/ | The Python model of the channel |
| flow/ | The sequencer's stock OpenROAD flow settings, SDC and hooks |
| tools/ | Corner headers, gm/ID sweeps, crossings, model records, the datasheet generator, the frame, transfer and layout plots |
| doc/ | Design review, design notes and plots |
| tests/ | pytest tests of the measurement code and the model, with their own inputs in tests/cases, the sequencer's testbenches in tests/logic, and the planted faults in tests/faults |
