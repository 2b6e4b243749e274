# CRADIG datasheet

CRADIG is one channel of a dual-gain photocurrent integrator in SKY130 at 1.8 V. It integrates a photodiode current of 20 pA to 30 nA over a 50 us frame, switches from high to low gain (a ratio of 32) when its output crosses vth, and holds the result on a 2 pF column with a gain bit. Figures here are made by `signoff run signoff/cradig.toml` and `signoff/column.toml`. Every bench that places a channel simulates the capacitance-only extraction of the whole drawn channel (core, OTA, loads and S/H with the wiring between them) and of the drawn bias, and every bench of one block simulates that block's own extraction. The README's results table gives the worst of each row, its corner and its netlist.

## Operating conditions

| Quantity | Range |
|---|---|
| vdda, vccd | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Input current | 20 pA to 30 nA, leaving iin (n-well photodiode cathode) |
| vref | 0.75 V |
| vth | 1.25 V nominal (vref + 0.5 V) |
| clk | 4 MHz |
| Column load | 2 pF |

## Ports

| Port | Dir | Domain | Function |
|---|---|---|---|
| iin | in | analog | Photodiode cathode, the integrator's virtual ground |
| vref | in | analog | Reset level and virtual-ground reference, 0.75 V |
| vth | in | analog | Gain threshold, 1.25 V nominal |
| col | out | analog | Held sample, follower output, 2 pF column load |
| gain | out | digital | Gain bit of the held sample (1 = low gain) |
| clk | in | digital | 4 MHz frame clock |
| rst_n | in | digital | Asynchronous reset of the sequencer |
| pd_req | in | digital | Power-down request, active high |
| start | in | digital | Frame request, sampled on clk |
| lownoise | in | digital | Mode of the requested frame (1 = low noise), registered with start |
| ready | out | digital | Bias settled, a frame may start |
| valid | out | digital | A new sample and gain bit are held (the signal sample in low-noise mode) |
| rvalid | out | digital | The reset sample of a low-noise frame is held |
| vdda, vssa | supply | analog | 1.7 to 1.9 V |
| vccd, vssd | supply | digital | 1.7 to 1.9 V, the sequencer |

The analog top cell `cradig` (netlist/cradig.spice) takes the sequencer's outputs pd, rst, rld, az, win, smp and returns latched_gain, which the sequencer registers as gain when smp falls. rld holds the 8 pF reset-only load on vout until one cycle after rst falls, and through the whole frame in low-noise mode. The mode is timing alone, so lownoise and rvalid are ports of the sequencer and the analog cells have no port for it.

## Frame timing

One clk cycle is 250 ns and a frame is 209 cycles. The sequencer changes its outputs on the rising edge, and the comparator decides on the falling edge while win is high.

| Cycles | rst | rld | az | win | smp |
|---|---|---|---|---|---|
| 0 to 7 | 1 | 1 | 1 in 2 to 5 | 0 | 0 |
| 8 | 0 | 1 | 0 | 1 | 0 |
| 9 to 199 | 0 | 0 | 0 | 1 | 0 |
| 200 to 207 | 0 | 0 | 0 | 0 | 1 |
| 208 | 0 | 0 | 0 | 0 | 0 |

This is the standard mode, in which every row of the specification is judged. Between frames, through the 48-cycle wake-up count and while ready, rst and rld stay high, so vout stays at vref and the held sample sees no leakage from a rising output. In power-down rst, az, win and smp are low, the bias gates sit at their rails and S1 to S4 hold vg and vout at vref.

## Low-noise mode

In low-noise mode every frame puts two samples on col: the reset level, 2.5 us after rst falls, and the signal, 47.5 us later. The column converts both and subtracts them, so the reset switch's noise and injection, which are in both samples, cancel. The 8 pF reset-only load stays on vout through the frame and band-limits the integrator. Its switch is a transmission gate of lvt devices that passes the whole output range (row load_switch_ron). A frame is 217 cycles, and lownoise takes effect at the next frame start.

| Cycles | rst | rld | az | win | smp | col holds |
|---|---|---|---|---|---|---|
| 0 to 11 | 1 | 1 | 1 in 2 to 5 | 0 | 0 | last frame's signal sample, valid high |
| 12 to 15 | 1 | 1 | 0 | 0 | 1 | tracks vout |
| 16 to 25 | 0 | 1 | 0 | 0 | 1 | tracks vout |
| 26 to 191 | 0 | 1 | 0 | 1 | 0 | reset sample, rvalid high |
| 192 to 207 | 0 | 1 | 0 | 0 | 0 | reset sample, rvalid high |
| 208 to 215 | 0 | 1 | 0 | 0 | 1 | tracks vout |
| 216 | 0 | 1 | 0 | 0 | 0 | signal sample, valid high |

- smp rises for the reset sample while rst is still high, so the kick of the hold, which still carries the last frame's signal, settles with unity feedback before integration starts.
- The comparator is strobed only from cycle 26, so the reset sample is always taken at high gain. The window closes 16 cycles before smp rises, so a gain switch settles with 10 pF on vout before the signal sample.
- A column converts the reset sample while rvalid is high (45.5 us) and the signal sample after valid rises, before cycle 12 of the next frame (3.25 us when frames run back to back).
- The charge read is Q = Cu G_g (N_g dVs - dVr), where dVs and dVr are the change of each sample from the low-noise dark frame of the same gain, N_g = 1 or 32 by the gain bit, and G_g is that gain's flat-field gain.
- The ramp lag cancels between two samples read in the same gain. A gain-switched frame reads its reset sample at high gain and its signal at low gain, so it keeps about 1 % of its charge as a gain error, and the kick when smp rises at cycle 208 with the hold at the reset level is another. Flat-field removes both.
- The gain bit sets on the charge since rst fell, as in the standard mode, while the charge read starts at the reset sample.

![Low-noise frames at tt](lownoise_tt.png)

The plot shows the last two low-noise frames of the frame bench at tt (schematic with the extracted core): 0.5 nA at high gain, then 20 nA with a gain switch. Each frame holds its reset sample on col while rvalid is high and its signal sample after. The figures of the mode are in the results below.

## Charge and gain

| Quantity | High gain | Low gain |
|---|---|---|
| Feedback | one MiM unit, 122.9 fF with its wiring | 32 units, 3.93 pF |
| Conversion gain at col, tt | 8 mV/fC, as 125 fF | 0.25 mV/fC |
| Nominal full scale (0.5 V step at vout) | 61.4 fC | 1.97 pC |
| Specified full scale at slow, 1.7 V, -40 C | at least 50 fC | at least 1.6 pC |

The charge of a frame is Q = (V - V_dark,g) G_g N_g, with N_g = 1 or 32 by the gain bit, V_dark,g the column level of a dark frame at that gain and G_g the flat-field gain of that gain, per corner.

## Transfer

![Transfer at each corner](transfer_corners.png)

The plot shows the held sample and the transfer error against total input current at tt, slow and fast, from the transfer bench of the CI run named under Results (extracted channel and bias). Each error is taken against the point's photocharge after the dark frame and flat-field gain of its gain, in % of the full scale of the gain in use. The 1 % lines are the specification's limit. The points at about 1.3 nA end just below the threshold, cross after the window closes, and cross at the last strobe of the window.

The Python model (model/cradig_model.py) carries the same curve over 200 currents at each corner from parameters that its bench simulates at that corner (doc/model_transfer.md). The model and the extracted channel's frames agree within 0.263 % of FS at every corner (the CI run named under Results, row model_agreement). The model also carries the low-noise mode (doc/model_lownoise.md).

## Gain switch in a frame

![Frame bench at tt](frame_tt.png)

The frame bench at tt (schematic with the extracted core) runs from power-down: a dark high-gain frame, a dark low-gain frame, a 0.5 nA high-gain frame and a 20 nA frame in which vout steps down by 31/32 at the gain switch, back to back. The same run goes on in low-noise mode with six frames: 1.1 nA near high-gain full scale, two dark high-gain frames, a dark low-gain frame, 0.5 nA at high gain and 20 nA with a gain switch. The held sample's drift between frames is measured by the S/H bench at a 0.5 nA frame's level with vout at vref (row frame_hold_drift).

## Noise

The input-referred noise at high gain in the dark at 25 C is an estimate in both modes: circuit noise from schematic .noise of the integrator with the extracted core, and the hold's kT/C from the model, added in power. ngspice has no periodic noise analysis, so the sampled terms are not simulated in a transient. The noise bench prints every term, and measures 594.5 fF on vg and 122.7 fF of feedback at tt.

| Term | Standard mode (e- rms) | Low-noise mode (e- rms) |
|---|---|---|
| Reset, left on the input capacitance when the reset switch opens | 329 | 8.9, the part not settled at the reset sample (loop time constant 693 ns); the rest cancels |
| Integration, output noise referred through the feedback capacitance | 213 | 157, weighted by 4 sin^2(pi f T) with T = 47.5 us |
| Hold kT/C | 49 | 70, once for each sample |
| Total | 395 | 172 |

The figures are from the noise bench in the CI run on cb36745. In the standard mode the reset switch's own thermal noise leaves about kT/C of the 594 fF on vg, about 230 e- rms, so the stretch figure of 200 e- is out of reach with one sample a frame. In low-noise mode the reset noise is in both samples and cancels. The double sampling weights the integrator's output noise spectrum by 4 sin^2(pi f T), which doubles white noise, filters flicker noise below about 1/T and leaves parallel noise integrated over T (Notes on correlated double sampling and pixel leakage current in SOI integration-type pixels, Sect. 3). The 8 pF on vout through the frame band-limits the white part.

## Column

A column (netlist/cradig_column.spice) is eight channels on one cradig_bias and one sequencer. Only nb and pb are shared, since each channel's OTA makes its own cascode gates. The column bench runs it from power-down beside a lone channel with its own bias, with two channels switching gain next to dark ones. The bench column stops after the first frame from ready, and the bench column_long runs a second frame as the settled reference (doc/column_tt.md, doc/column_slow.md). Each channel loads nb with 34 um2 of gate and pb with 72 um2, and the README says how a longer column scales.

## Layout

![Drawn channel](channel_layout.png)

The channel is one hard macro, cradig_channel, of 100.655 x 306.47 um. It is as wide as the core with its guard, so channels abut at a pitch of 100.655 um in a column. The core (bank, switches and comparator, 100.655 x 158.66 um) sits at the top, the OTA and the S/H in a row under it and the vout loads at the bottom. Every pin is on the south edge, iin on met4 and the other fifteen on met3. lef/cradig_channel.lef gives the pins on their metal and obstructs li1 and met1 to met5 over the whole macro, MiM arrays included, so a chip's power grid must not be routed across it. The bias (cradig_bias, 43.345 x 26.465 um) is a block of the column beside the channels. Every cell is clean in DRC and matches its schematic in LVS.

| Cell | Size (um) |
|---|---|
| cradig_channel | 100.655 x 306.47 |
| cradig_core | 100.655 x 158.66 |
| cradig_ota | 44.87 x 43.65 |
| cradig_load | 84.68 x 74.92 |
| cradig_sh | 35.73 x 29.69 |
| cradig_bias | 43.345 x 26.465 |

![Drawn core](core_layout.png)

## Results

<!-- results: generated by tools/datasheet.py from signoff's spec/table.md and values.csv -->

Figures from bash .ci/run on a clean clone of ed9ad35. The netlist column gives signoff's label. A configured row simulates the extraction of every drawn cell that its benches place, or the model, the RTL or the flow, as the README's table of results says row by row.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| whole channel from power-down: a high-gain and a gain-switched frame, charge from the nominal unit capacitor and ratio 32 after dark frames, worse of the two | at most 3 % | 0.54429 % | tt | met |
| whole channel: gain-switched frame against high-gain frame, nominal ratio 32, no flat-field | at most 2 % | 0.74396 % | tt | met |
| 20 pA to 30 nA of total input current, nominal ratio 32, dark-frame offset and flat-field gain for each gain at that corner, worst point against the full scale of the gain in use | at most 1 % of FS | 0.1257 % of FS | slow | met |
| low-to-high gain ratio under mismatch, core extracted | at least 31.68, at most 32.32 | 31.861 | tt, 3sigma of 30 samples | met |
| comparator trip point against the threshold after auto-zero, under mismatch | at least -3, at most 3 mV | -1.6217 mV | fast, 3sigma of 30 samples | met |
| high-gain transfer, endpoint fit | at most 0.3 % of HG FS | 0.04871 % of HG FS | slow | met |
| power-down release until the start of the first frame that meets the transfer row | at most 20 us | 12.626 us | tt | met |
| mean analog supply current over a frame, from a transient | at most 40 uA | 26.731 uA | tt | met |
| analog supply current in power-down, from a transient | at most 100 nA | 0.55969 nA | fast | met |
| charge at which the gain bit sets | at least 50 fC | 69.499 fC | slow | met |
| largest charge that low gain converts within the transfer limit | at least 1.6 pC | 2.64 pC | slow | met |
| worst loop of the OTA in reset, high and low gain, and of the comparator preamplifier in auto-zero | at least 60 deg | 70.999 deg | fast | met |
| bias reaches its current from a supply ramp and from power-down release | at most 10 us | 2.9395 us | slow | met |
| Python model against the transistors' transfer curve, parameters from block simulations at that corner | at most 0.5 % of FS | 0.26343 % of FS | fast | met |
| self-checking sequencer bench around the channel model | at most 0 | 0 | tt | met |
| outputs unknown after reset, Icarus | at most 0 | 0 | tt | met |
| sequencer through the stock OpenROAD flow: routing DRC violations and open nets | at most 0 | 0 | tt | met |
| worst setup or hold slack, slow library, 5% derate | at least 0 ns | 0.1676 ns | tt | met |
| worst setup or hold slack, fast library, 5% derate | at least 0 ns | 0.1099 ns | tt | met |
| estimate: high gain, dark, photodiode shot noise excluded, schematic .noise plus sampled kT/C terms of the model | at most 200 e- rms | 402.65 e- rms | tt | missed (stretch) |
| the model's high-gain INL over 200 currents, parameters from block simulations at that corner | at most 0.3 % of HG FS | 0.063123 % of HG FS | slow | met |
| frames of the frame bench whose registered gain bit differs from the expected one | at most 0 | 0 | tt | met |
| held sample on col over 200 us at a 0.5 nA frame's level, vout held at vref as the integrator's reset holds it between frames | at most 1 mV | 0.0757 mV | fast | met |
| S2 on-resistance, worst over vout 0.75 to 1.35 V | at most 15 kOhm | 1.7169 kOhm | slow | met |
| reset-only load's switch on-resistance, worst over vout 0.75 to 1.35 V; 5 kOhm puts the 8 pF behind it within 40 ns, a twentieth of the low-noise mode's high-gain loop | at most 5 kOhm | 2.9426 kOhm | slow | met |
| sample switch on-resistance, worst over 0.75 to 1.35 V | at most 200 kOhm | 57.429 kOhm | slow | met |
| loop bench copies whose gain latch is not at its rails in the intended gain at the operating point | at most 0 | 0 | tt | met |
| noise decks whose gain latch is not at high gain at the operating point | at most 0 | 0 | tt | met |
| low-noise frames near high-gain full scale, at 0.5 nA and gain-switched at 20 nA: charge between the two samples from the nominal unit and ratio 32 after the mode's dark frames, worst of the three | at most 3 % | 1.6057 % | tt | met |
| each lit low-noise frame's charge against the standard frame of its gain in the same run, scaled by 47.5/50 (the near-full-scale frame by its photocharge against the 0.5 nA frame), worst of the three | at most 2 % | 1.6281 % | slow | met |
| low-noise dark frame after a frame near high-gain full scale against one after a dark frame, signal minus reset sample at vout | at most 0.1 mV | 0.052334 mV | slow | met |
| estimate of the low-noise mode: high gain, dark, reset term cancelled but for its unsettled part, integration noise weighted by 4 sin^2(pi f T) with T = 47.5 us, the hold's kT/C twice | at most 200 e- rms | 174.06 e- rms | tt | met |
| vg away from vref through power-down under 30 nA of light | at most 20 mV | 0.63162 mV | slow | met |
| dark channels of the column against a lone channel, beside channels that switch gain | at most 0.1 % of HG FS | 0.014386 % of HG FS | tt | met |
| power-down release to the first frame of the column that meets the transfer row | at most 20 us | 12.63 us | tt | met |

Each row's values at each corner, least to greatest:

| Row | Unit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| bias_startup | us | 0.7682 to 2.082 | 1.536 to 2.94 | 0.5414 to 1.742 | configured |
| column_dark_error | % of HG FS | 0.01439 |  |  | configured |
| column_wakeup | us | 12.63 |  |  | configured |
| comparator_offset | mV | -1.287 to 0.9561 | -1.164 to 1.12 | -1.622 to 0.9008 | configured |
| flow_slack_fast | ns | 0.1099 |  |  | configured |
| flow_slack_slow | ns | 0.1676 |  |  | configured |
| flow_violations |  | 0 |  |  | configured |
| frame_charge | % | 0.5443 |  |  | configured |
| frame_gain_bits |  | 0 | 0 | 0 | configured |
| frame_hold_drift | mV | 0.0001 | 0 | 0.0757 | configured |
| frame_switch | % | 0.744 | 0.725 | 0.4293 | configured |
| fullscale_hg | fC |  | 69.5 |  | configured |
| fullscale_lg | pC |  | 2.64 |  | configured |
| gain_ratio |  | 31.86 to 31.97 |  |  | configured |
| hg_inl | % of HG FS | 0.01457 | 0.04871 | 0.01225 | configured |
| load_switch_ron | kOhm | 1.142 | 2.943 | 0.8035 | configured |
| logic_failures |  | 0 |  |  | configured |
| logic_reset_unknowns |  | 0 |  |  | configured |
| loop_gain_latch |  | 0 | 0 | 0 | configured |
| loop_stability | deg | 72.96 to 91.33 | 74.83 to 91.13 | 71 to 90.85 | configured |
| lownoise_charge | % | 1.606 |  |  | configured |
| lownoise_memory | mV | 0.004733 | 0.05233 | 0.001587 | configured |
| lownoise_vs_standard | % | 1.407 | 1.628 | 1.256 | configured |
| model_agreement | % of FS | 0.2223 | 0.195 | 0.2634 | configured |
| model_hg_inl | % of HG FS | 0.008201 | 0.06312 | 0.006739 | configured |
| noise | e- rms | 402.6 |  |  | configured |
| noise_gain_latch |  | 0 |  |  | configured |
| noise_lownoise | e- rms | 174.1 |  |  | configured |
| sample_switch_ron | kOhm | 16.05 | 57.43 | 10.52 | configured |
| supply_active | uA | 26.73 |  |  | configured |
| supply_powerdown | nA |  |  | 0.5597 | configured |
| switch_s2_ron | kOhm | 0.9381 | 1.717 | 0.7429 | configured |
| transfer_error | % of FS | 0.009371 | 0.1257 | 0.02421 | configured |
| wakeup | us | 12.63 | 12.63 | 12.63 | configured |
| wakeup_vg_hold | mV | 0.3468 | 0.6316 | 0.2988 | configured |

<!-- end of results -->
