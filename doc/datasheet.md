# CRADIG datasheet

CRADIG is one channel of a dual-gain photocurrent integrator in SKY130 at 1.8 V. It integrates a photodiode current of 20 pA to 30 nA over a 50 us frame, switches from high to low gain (a ratio of 32) when its output crosses vth, and holds the result on a 2 pF column with a gain bit. Figures here are made by `signoff run signoff/cradig.toml`, with the core (bank, switches and comparator) simulated as its capacitance-only extraction and every other block as its schematic; the README's results table gives the worst of each row, its corner and its netlist.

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
| ready | out | digital | Bias settled, a frame may start |
| valid | out | digital | A new sample and gain bit are held |
| vdda, vssa | supply | analog | 1.7 to 1.9 V |
| vccd, vssd | supply | digital | 1.7 to 1.9 V, the sequencer |

The analog top cell `cradig` (netlist/cradig.spice) takes the sequencer's outputs pd, rst, rld, az, win, smp and returns latched_gain, which the sequencer registers as gain when smp falls. rld holds the 8 pF reset-only load on vout until one cycle after rst falls.

## Frame timing

One clk cycle is 250 ns and a frame is 209 cycles. The sequencer changes its outputs on the rising edge, and the comparator decides on the falling edge while win is high.

| Cycles | rst | rld | az | win | smp |
|---|---|---|---|---|---|
| 0 to 7 | 1 | 1 | 1 in 2 to 5 | 0 | 0 |
| 8 | 0 | 1 | 0 | 1 | 0 |
| 9 to 199 | 0 | 0 | 0 | 1 | 0 |
| 200 to 207 | 0 | 0 | 0 | 0 | 1 |
| 208 | 0 | 0 | 0 | 0 | 0 |

Between frames, through the 48-cycle wake-up count and while ready, rst and rld stay high, so vout stays at vref and the held sample sees no leakage from a rising output. In power-down rst, az, win and smp are low, the bias gates sit at their rails and S1 to S4 hold vg and vout at vref.

## Charge and gain

| Quantity | High gain | Low gain |
|---|---|---|
| Feedback | 125 fF (one MiM unit) | 4 pF (32 units) |
| Nominal full scale (0.5 V step) | 62.5 fC | 2.0 pC |
| Specified full scale at slow, 1.7 V, -40 C | at least 50 fC | at least 1.6 pC |

The charge of a frame is Q = (V - V_dark,g) G_g N_g, with N_g = 1 or 32 by the gain bit, V_dark,g the column level of a dark frame at that gain and G_g the flat-field gain of that gain, per corner.

## Transfer

![Transfer at each corner](transfer_corners.png)

The plot shows the held sample and the transfer error against total input current at tt, slow and fast, from the transfer bench of the CI run named under Results (schematic with the extracted core). Each error is taken against the point's photocharge after the dark frame and flat-field gain of its gain, in % of the full scale of the gain in use. The 1 % lines are the specification's limit. The points at about 1.3 nA end just below the threshold, cross after the window closes, and cross at the last strobe of the window.

The Python model (model/cradig_model.py) carries the same curve over 200 currents at each corner from parameters that its bench simulates at that corner (doc/model_transfer.md). The model and the transistors' frames agree within 0.09 % of FS at every corner.

## Gain switch in a frame

![Frame bench at tt](frame_tt.png)

The frame bench at tt (schematic with the extracted core) runs from power-down: a dark high-gain frame, a dark low-gain frame, a 0.5 nA high-gain frame, a 200 us hold under 1 nA with the integrator in reset, and a 20 nA frame in which vout steps down by 31/32 at the gain switch.

## Noise

The input-referred noise at high gain in the dark at 25 C is an estimate: circuit noise from schematic .noise of the integrator in reset and in integration with the extracted core, and the hold's kT/C from the model, added in power. ngspice has no periodic noise analysis, so the sampled terms are not simulated in a transient. The terms are printed by the noise bench.

| Term | Estimate, tt (e- rms) |
|---|---|
| Reset, left on the input capacitance when the reset switch opens | 330 |
| Integration, output noise referred through the feedback capacitance | 216 |
| Hold kT/C | 51 |
| Total | 398 |

The reset switch's own thermal noise leaves about kT/C of the 594 fF on vg, about 230 e- rms, so the stretch figure of 200 e- is out of reach with one sample a frame. Correlated double sampling of the reset level would remove that term.

## Column

A column (netlist/cradig_column.spice) is eight channels on one cradig_bias and one sequencer. Only nb and pb are shared, since each channel's OTA makes its own cascode gates. The column bench runs it from power-down beside a lone channel with its own bias, with two channels switching gain next to dark ones.

## Layout

![Drawn core](core_layout.png)

The core (bank, switches and comparator) is drawn by layout/core.py and is 100.7 x 158.4 um. It is clean in DRC and matches in LVS.

## Results

<!-- results: generated by tools/datasheet.py from signoff's spec/table.md and values.csv -->
<!-- end of results -->
