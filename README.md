# CRADIG

CRADIG is a dual-gain photocurrent integrator hard macro for an industrial line-sensor chip, in SKY130 at 1.8 V. One channel turns a photodiode current of 20 pA to 30 nA, integrated over a 50 us frame, into a held voltage on a 2 pF column line and a gain bit. A capacitive-feedback integrator (CTIA) starts every frame at high gain on one unit capacitor, sized so that the held sample reads 8 mV/fC as a 125 fF unit would. An auto-zeroed comparator watches its output, and when the output crosses the threshold a latch switches 31 more unit capacitors, held uncharged until then, across the feedback unit. The charge on the virtual ground is conserved, so the gain drops by 32 in the middle of the frame and nothing is lost. A sample-and-hold, a beta-multiplier bias and a SystemVerilog sequencer complete the channel.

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
 sequencer (SystemVerilog, vccd): pd rst rld az win smp gain valid ready  <-- clk rst_n pd_req start
```

## Results

Figures are from `signoff run` on the three configurations in a `bash .ci/run` on a clean clone of commit 12d676a on this machine. The core (bank, switches and comparator) is simulated as its capacitance-only extraction in every bench that uses it; the bias, OTA, vout loads and S/H are simulated as schematics. Worst of the row's corners (tt: 1.8 V, 25 C; slow: ss, 1.7 V, -40 C, high R and C; fast: ff, 1.9 V, 85 C, low R and C). doc/datasheet.md holds every row at every corner, generated from that run.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Frame charge error (whole channel from power-down) | at most 3 % | 0.23 % | tt | extracted core |
| Gain-switched frame against high-gain frame | at most 2 % | 0.30 % | slow | extracted core |
| Transfer error, 20 pA to 30 nA | at most 1 % of FS | 0.129 % of FS | slow | extracted core |
| High-gain INL, endpoint fit | at most 0.3 % of HG FS | 0.050 % | slow | extracted core |
| Low-to-high gain ratio, whole integrator, 30 mismatch samples | 31.68 to 32.32 at 3 sigma | 31.95 to 32.09 | tt | extracted core |
| Low-to-high gain ratio, core alone, 30 mismatch samples | 31.68 to 32.32 at 3 sigma | 31.959 to 32.103 | tt | extracted core |
| Comparator offset after auto-zero, 30 samples | within 3 mV at 3 sigma | -1.96 to 1.93 mV | fast | extracted core |
| Wake-up from power-down | at most 20 us | 12.6 us | every corner | extracted core |
| Analog supply, active | at most 40 uA | 26.7 uA | tt | extracted core |
| Analog supply, power-down with clk running | at most 100 nA | 0.62 nA | fast | extracted core |
| High-gain full scale | at least 50 fC | 70.0 fC | slow | extracted core |
| Low-gain full scale within 1 % | at least 1.6 pC | 2.64 pC (largest tested) | slow | extracted core |
| Phase margin, OTA loops and preamplifier in auto-zero | at least 60 deg | 72.5 deg | fast | extracted core (preamplifier: schematic) |
| Bias start-up | at most 10 us | 2.5 us | slow | schematic |
| Model against transistors, after each one's dark frame | at most 0.5 % of FS | 0.093 % of FS | fast | model and extracted core |
| Model's high-gain INL over 200 currents | at most 0.3 % of HG FS | 0.063 % | slow | model |
| S2 on-resistance over vout 0.75 to 1.35 V | at most 15 kOhm | 1.72 kOhm | slow | extracted core |
| Held sample's drift over 200 us between frames | at most 1 mV | 0.049 mV | fast | schematic (S/H bench) |
| Sequencer testbench failures, reset unknowns | 0, 0 | 0, 0 | | RTL in Icarus |
| Routed sequencer: violations, worst slack slow, fast | 0, at least 0 ns | 0, 0.345 ns, 0.107 ns | | OpenROAD flow on sky130hd |
| Column wake-up to a good first frame | at most 20 us | 12.63 us | tt | extracted core |
| Column dark channels against a lone channel | at most 0.1 % of HG FS | 0.0123 % | tt | extracted core |
| Core DRC (KLayout deck and Magic) and LVS | zero errors, match | clean, 209 devices and 13 ports match | | layout |
| Input noise, estimate (stretch) | at most 200 e- rms | 396 e- rms, missed | tt | extracted core |

signoff labels the rows of the models configurations "met on the schematic" because the bias, OTA and S/H have no layout; its notes name those blocks as simulated from their netlists. All three configurations end `SIGNOFF PASS`: signoff/core.toml (the drawn core), signoff/cradig.toml (the channel) and signoff/column.toml (the column). `signoff/pending`, which CI prints, holds the stretch row noise, which gates nothing, and two parts beyond the specification that are not built yet. The four planted faults are caught in the same run (3 of 3 in signoff/cradig.toml, 1 of 1 in signoff/core.toml). Frame charge read 2.75 % at tt until every bank unit was sized from 7.75 to 7.64 um square, so that the S/H's slope and the ramp lag leave the conversion gain of a 125 fF unit (doc/design_notes.md). The column's dark channels read 0.17 % of FS away from the lone channel until a grounded column was drawn between clk and nb in the comparator, which cut their coupling from 1.47 fF to 0.056 fF. The follower-body fault raised the model's INL to 0.348 % at tt and 0.467 % at slow, and the late-window fault gave 26 testbench failures, in `signoff sim` runs on patched copies of an earlier commit. The blocks' shortest benches were also run once at six crossings of the supply, temperature and passive ranges (`make crossings`, doc/crossings.md, on commit df27081, with the 7.75 um unit), where every row held; with the 7.64 um unit the high-gain full scale at slow transistors, 1.7 V, -40 C and low passives reads 53.0 fC (`signoff sim tools/crossings.toml fullscale --corner ss_cold_lowrc`).

Ports, operating conditions and frame timing are in doc/datasheet.md.

## Run times

`bash .ci/run` on a clean clone of commit 12d676a took 1237 s of wall time and 127 CPU-minutes on 8 cores, and every configuration ended `SIGNOFF PASS`. signoff/cradig.toml took 1150 s of wall time and 120 CPU-minutes on six cores, signoff/column.toml 1178 s and 19.6 CPU-minutes on its own core beside it, and signoff/core.toml 83 s and 7.4 CPU-minutes. CI prints the minutes of each bench's runs (tools/run_times.py, each single-threaded run's wall time from its command file to its last output):

| Bench | Runs | Minutes |
|---|---|---|
| transfer (18 frames at each corner) | 3 | 36.4 |
| column (nine channels, 70.5 us) | 1 | 19.6 |
| model (block runs and 6 frames at each corner) | 3 | 13.9 |
| offset (30 mismatch samples at each corner) | 90 | 12.8 |
| ratio (30 mismatch samples) | 30 | 8.4 |
| frame | 3 | 8.3 |
| wakeup | 3 | 6.8 |
| coreratio (signoff/core.toml, 30 mismatch samples) | 30 | 3.6 |
| supply | 2 | 3.5 |
| loop | 3 | 2.9 |
| fullscale | 1 | 1.8 |
| modelcurve | 3 | 1.6 |
| flow | 1 | 1.4 |
| faults (four) | 4 | 1.7 |
| switch, startup, noise, sh, logic | 11 | 0.3 |
| all runs | 188 | 123.2 |

The run before, on a clean clone of a50754d, took 1889 s and 210 CPU-minutes. The cuts that brought it down are in doc/design_notes.md, each with the figures it moved: the frame bench's 200 us hold gap moved to the S/H bench, the offset bench searches over strobe decisions, the whole-channel benches take twice the default truncation tolerance (xtrtol=14 with the co-simulated sequencer, whose XSPICE devices had cut it to 1, and trtol=14 elsewhere), and CI leaves a core free, since on this machine a transfer frame takes 37 to 41 s of CPU with up to seven runs side by side and about 51 s with eight. The column's run fell from 35 to 19.6 minutes and no longer sets the wall time alone. The two-frame column bench took 57 CPU-minutes at tt (`make column-tt`, doc/column_tt.md) and 60 at slow (`make column-slow`, doc/column_slow.md) before these cuts, on commit 38c9bdd.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One block a file: bias, OTA, capacitor bank, switches, comparator, vout loads, S/H, and the core, channel and top levels |
| rtl/ | The sequencer and its vector wrapper for ngspice's d_cosim |
| bench/ | ngspice benches, the bench photodiode, supplies and the co-simulated sequencer |
| cradig/ | Measurement code of the benches, and the command benches (transfer, noise) |
| signoff/ | The configurations (cradig.toml for the channel, core.toml for the drawn core, column.toml for the column), the locked limits and the pending list |
| layout/ | The gdstk scripts of the drawn core: MiM unit, bank, transistor rows, switches, comparator and the top cell |
| model/ | The Python model of the channel |
| flow/ | The sequencer's stock OpenROAD flow settings, SDC and hooks |
| tools/ | Corner headers, gm/ID sweeps, crossings, model records, the datasheet generator, the frame, transfer and layout plots |
| doc/ | Design review, design notes and plots |
| tests/ | pytest tests of the measurement code and the model, with their own inputs in tests/cases, the sequencer's testbenches in tests/logic, and the planted faults in tests/faults |
