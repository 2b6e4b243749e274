# CRADIG

CRADIG is a dual-gain photocurrent integrator hard macro for an industrial line-sensor chip, in SKY130 at 1.8 V. One channel turns a photodiode current of 20 pA to 30 nA, integrated over a 50 us frame, into a held voltage on a 2 pF column line and a gain bit. A capacitive-feedback integrator (CTIA) starts every frame at high gain on one 125 fF unit. An auto-zeroed comparator watches its output, and when the output crosses the threshold a latch switches 31 more unit capacitors, held uncharged until then, across the feedback unit. The charge on the virtual ground is conserved, so the gain drops by 32 in the middle of the frame and nothing is lost. A sample-and-hold, a beta-multiplier bias and a SystemVerilog sequencer complete the channel.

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

Figures are from `signoff run` on the three configurations in a `bash .ci/run` on a clean clone of commit b9efb14 on this machine. The core (bank, switches and comparator) is simulated as its capacitance-only extraction in every bench that uses it; the bias, OTA, vout loads and S/H are simulated as schematics. Worst of the row's corners (tt: 1.8 V, 25 C; slow: ss, 1.7 V, -40 C, high R and C; fast: ff, 1.9 V, 85 C, low R and C). doc/datasheet.md holds every row at every corner, generated from that run.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Frame charge error (whole channel from power-down) | at most 3 % | 2.75 % | tt | extracted core |
| Gain-switched frame against high-gain frame | at most 2 % | 0.29 % | slow | extracted core |
| Transfer error, 20 pA to 30 nA | at most 1 % of FS | 0.148 % of FS | slow | extracted core |
| High-gain INL, endpoint fit | at most 0.3 % of HG FS | 0.055 % | slow | extracted core |
| Low-to-high gain ratio, whole integrator, 30 mismatch samples | 31.68 to 32.32 at 3 sigma | 31.96 to 32.09 | tt | extracted core |
| Low-to-high gain ratio, core alone, 30 mismatch samples | 31.68 to 32.32 at 3 sigma | 31.964 to 32.106 | tt | extracted core |
| Comparator offset after auto-zero, 30 samples | within 3 mV at 3 sigma | -1.89 to 2.02 mV | fast | extracted core |
| Wake-up from power-down | at most 20 us | 12.6 us | every corner | extracted core |
| Analog supply, active | at most 40 uA | 26.7 uA | tt | extracted core |
| Analog supply, power-down with clk running | at most 100 nA | 0.62 nA | fast | extracted core |
| High-gain full scale | at least 50 fC | 72.0 fC | slow | extracted core |
| Low-gain full scale within 1 % | at least 1.6 pC | 2.64 pC (largest tested) | slow | extracted core |
| Phase margin, OTA loops and preamplifier in auto-zero | at least 60 deg | 72.5 deg | fast | extracted core (preamplifier: schematic) |
| Bias start-up | at most 10 us | 2.5 us | slow | schematic |
| Model against transistors, after each one's dark frame | at most 0.5 % of FS | 0.093 % of FS | tt | model and extracted core |
| Model's high-gain INL over 200 currents | at most 0.3 % of HG FS | 0.065 % | slow | model |
| Sequencer testbench failures, reset unknowns | 0, 0 | 0, 0 | | RTL in Icarus |
| Routed sequencer: violations, worst slack slow, fast | 0, at least 0 ns | 0, 0.345 ns, 0.107 ns | | OpenROAD flow on sky130hd |
| Column wake-up to a good first frame | at most 20 us | 12.63 us | tt | extracted core |
| Column dark channels against a lone channel | at most 0.1 % of HG FS | 0.0127 % | tt | extracted core |
| Core DRC (KLayout deck and Magic) and LVS | zero errors, match | clean, 209 devices and 13 ports match | | layout |
| Input noise, estimate (stretch) | at most 200 e- rms | 398 e- rms, missed | tt | extracted core |

signoff labels the rows of the models configurations "met on the schematic" because the bias, OTA and S/H have no layout; its notes name those blocks as simulated from their netlists. All three configurations end `SIGNOFF PASS`: signoff/core.toml (the drawn core), signoff/cradig.toml (the channel) and signoff/column.toml (the column). `signoff/pending`, which CI prints, holds only the stretch row noise, which gates nothing. The four planted faults are caught in the same run (3 of 3 in signoff/cradig.toml, 1 of 1 in signoff/core.toml). The column's dark channels read 0.17 % of FS away from the lone channel until a grounded column was drawn between clk and nb in the comparator, which cut their coupling from 1.47 fF to 0.056 fF. The follower-body fault raised the model's INL to 0.348 % at tt and 0.467 % at slow, and the late-window fault gave 26 testbench failures, in `signoff sim` runs on patched copies. The blocks' shortest benches were also run once at six crossings of the supply, temperature and passive ranges (`make crossings`, doc/crossings.md, on commit df27081), where every row held.

![Frame bench at tt](doc/frame_tt.png)

The plot shows the frame bench at tt: a dark high-gain frame, a dark low-gain frame, a 0.5 nA high-gain frame, a 200 us hold under 1 nA with the integrator in reset, and a 20 nA frame in which vout steps down by 31/32 at the gain switch.

## Drawn core

![Drawn core](doc/core_layout.png)

The core is drawn by layout/core.py with gdstk and is 100.7 x 158.4 um. The bank is a 9 by 7 array of 125 fF MiM units: the feedback unit at the centre, 31 bank units and three inner dummies placed so that the bank's centroid falls exactly on the feedback unit, and a ring of dummies. Every unit carries the same narrow met4 top plate and strap. The switches sit below the bank with the reset switch under the feedback unit's vg and vout lanes, and the comparator sits to the east with its preamplifier pair, offset caps and latch mirrored about one axis. `signoff extract signoff/core.toml cradig_core` gives 1.38 fF from vg to vout, of which about 1.16 fF is the plate term that every unit shares. `make layout` builds build/gds/cradig_core.gds, and `make doc/core_layout.png` redraws the picture.

## Model

model/cradig_model.py follows the integrator's equations: finite OTA gain against vout and the ramp lag, the gain switch with charge conserved over the measured bank and the switch's own charge, MiM mismatch, the comparator's offset, delay and falling-edge strobes while win is high, leakage into vg and the hold, the S/H transfer, and the shot and kT/C terms. Its parameters come from five block simulations that its bench runs at the corner, on the same netlists as every other bench (the extracted core included). The bench `model` then runs six whole-channel frames of its own, a dark frame and two currents at each gain, and compares the two transfer curves after each has subtracted its own dark frame. They agree within 0.093 % of FS at tt, 0.086 % at slow and 0.092 % at fast (CI run below), against 0.5 %. The bench `modelcurve` runs only the block simulations and the model's own curve over 200 currents, and row model_hg_inl holds the model's high-gain INL to 0.3 %. Longer records are make targets: `make model-curve` (doc/model_transfer.md), `make model-ratio` (1000 mismatch draws, doc/model_ratio.md) and `make model-inl` (INL against integration time checked against the reference's Eq. 18, doc/model_inl.md).

## Sequencer

rtl/cradig_seq.sv holds the wake-up count and the frame. tests/logic/ holds a self-checking testbench around a behavioural model of the channel, which checks the frame table cycle by cycle, the gain bit and valid when smp falls, ready after the count, pd_req in a frame, start held, start during wake-up and rst_n at any time, and a reset test that counts every unknown or floating output. Both run in Icarus as the bench `logic` (6386 cycle checks, no failure, no unknown output). flow/ takes the sequencer through the stock OpenROAD flow on sky130hd with the slow and fast Liberty and a 5 % derate, and the bench `flow` reads the routed design's violations and worst slack at both corners from the flow's reports. `make logic` and `make flow` run them alone.

## Column

netlist/cradig_column.spice is eight channels, each its own instance, on one cradig_bias. Only nb and pb are shared, because each channel's OTA makes its own cascode gates from mirrored current. bench/column_circuit.spice holds the column beside a lone channel with its own bias, supply and references, with one sequencer driving both, four dark channels, two that switch gain (30 nA and 3 nA) next to dark ones, and high-gain channels at 0.8 nA and 20 pA. The bench `column` of signoff/column.toml runs it from power-down through the first frame after the wake-up count. It holds the dark channels to the lone channel, and counts the wake-up as met when that frame's dark channels are within the transfer row's 1 % of FS of the lone channel and every gain bit is the one its charge calls for. The bench `column_long` runs a second frame as the settled reference of the first one for every channel, lit ones included. `make column-tt` and `make column-slow` run it and write doc/column_tt.md and doc/column_slow.md.

A longer column loads the shared bias lines and the references in proportion to its length. Each channel puts 34 um2 of gate on nb and 72 um2 on pb, about 0.2 pF and 0.4 pF, while the bias's output branches stay at 0.5 uA, so the settling of nb and pb after power-down grows about linearly with the channel count. Eight channels settle within 1 mV in 3.8 us at tt (bench column in the CI run on b9efb14, schematic with the extracted core), against the 12.6 us that the wake-up count gives. The references see every channel's reset and gain switch at the same clock edges. Through the bench's 500 Ohm and 20 pF, eight channels move vref by 0.62 mV at most, and the dark channels still read within 0.013 % of FS of the lone one. We expect the step to grow with the channel count times the source impedance, so a column of 64 channels wants about 60 Ohm at vref, or a buffer for each group of eight, and a bias for each group of about twelve channels, or a longer count, keeps the wake-up inside the count at slow, where eight channels settle in 7.6 us (doc/column_slow.md).

## Running it

On a fresh machine of this project's kind, from the repository's root:

| Job | Command |
|---|---|
| Main job: a high-gain and a gain-switched frame at typical, and doc/frame_tt.png | `make main` |
| Tests | `make test` |

Both install the Python packages of `requirements.txt` and build the corner headers, the sequencer and the drawn core's GDS first. `bash .ci/run` runs the tests and then `signoff run` on every configuration in `signoff/`. Longer sweeps are make targets of their own: `make gmid` writes the gm/ID tables under build/gmid, and `make crossings` runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.md (19 minutes of wall time and 119 CPU-minutes on 8 cores).

The project needs these tools on the machine: ngspice 45 with its Icarus co-simulation (`ivlng`), Icarus Verilog 13, Magic, Netgen and KLayout (which signoff runs for DRC, LVS and extraction), Python 3.11 with gdstk from PyPI, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. Today every configuration's run ends `SIGNOFF PASS`, and `signoff/pending` lists only the stretch row noise.

Ports, operating conditions and frame timing are in doc/datasheet.md.

## Run times

A whole `bash .ci/run` on a clean clone of commit b9efb14 took 2084 s of wall time and 224 CPU-minutes on 8 cores, with one other single-thread simulation (`make column-slow`) on the machine for its first half. It ended `SIGNOFF PASS` for all three configurations. The column's one run is the longest, 35 minutes for 70.5 us of nine channels at tt, and signoff/column.toml runs beside the other configurations, so it sets the wall time. signoff/cradig.toml's spec check took 1805 s and signoff/core.toml under a minute. The wall time of the runs of signoff/cradig.toml adds up to 67 minutes for transfer (18 frames at each corner, one after another), 43 for frame, 35 for offset (90 mismatch runs), 21 for model, 20 for wakeup and 15 for ratio, and every other bench takes under 5. CI thus meets the 30-minute aim within 5 minutes but uses about 75 CPU-minutes more than the 150 we aim at. A loaded machine makes each run slower, since one transfer frame takes 67 s of CPU alone and about twice that inside CI. Fewer transfer currents or a shorter hold in the frame bench would cut the most. The run before it, on commit ab300c7 with the command benches running three decks side by side, took 2596 s and 236 CPU-minutes. The two-frame column bench takes 57 CPU-minutes at tt (`make column-tt`, doc/column_tt.md) and 60 at slow (`make column-slow`, doc/column_slow.md).

Before the model, sequencer benches and column, a whole `bash .ci/run` on a clean clone (commit df27081, 8 cores) took 1097 s of wall time and 129 CPU-minutes, of which signoff/core.toml took about 1 minute and the spec check of signoff/cradig.toml 1038 s. One whole-channel frame of 54 us from the reset operating point took 52 s of CPU inside `signoff sim signoff/cradig.toml transfer --corner tt` with other benches running (34 s on the schematic core with the machine idle, at the first landing). The frame bench (430 us of the whole channel from power-down) took about 10 CPU-minutes at tt with the extracted core, against 6.2 on the schematic.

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
