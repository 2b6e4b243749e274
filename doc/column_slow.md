# Column at slow

The column bench runs eight channels on one bias and one co-simulated sequencer from power-down, beside a lone dark channel with its own bias, supply and references, for two frames after the wake-up count.

Figures are from the schematic of the bias, OTA, loads and S/H with the extracted core, at the slow corner (ss, 1.7 V, -40 C, high R and C). They were made by `signoff sim signoff/cradig.toml column --corner slow --out build/column_slow` (`make column-slow`) on commit 40e4a1f with changes not yet committed, in 80.2 minutes of wall time and 78.8 CPU-minutes.

A held sample is the mean of col over the four clk cycles before it is read, 2 us after smp falls. Settle times run from pd falling, which releases nb and pb, to the last time that the node's mean over one clk cycle leaves 1 mV of its value where the first frame starts.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dark channels of the column against a lone channel, beside channels that switch gain | at most 0.1 | 0.20213 | % of HG FS | slow | 0.20213 | 0.20213 | missed on the schematic |
| power-down release to the first frame of the column that meets the transfer row | at most 20 | 12.63 | us | slow | 12.63 | 12.63 | met on the schematic |

## Figures

| Figure | Value |
|---|---|
| dark_error_pct_fs | 0.202129 |
| wakeup_us | 12.63 |
| first_frame_error_pct_fs | 0.00544269 |
| hg_full_scale_mv | 427.346 |
| bias_release_us | 0.63 |
| settle_nb_us | 6.90095 |
| settle_pb_us | 6.81763 |
| settle_ncas_max_us | 7.27391 |
| settle_pcas_max_us | 7.53059 |
| settle_vout_max_us | 6.75332 |
| vref_shift_max_uv | 262.758 |
| dark_vout_error_mv | 0.783308 |
| nb_ripple_mv | 14.1516 |
| lone_nb_ripple_mv | 12.9293 |
| pb_ripple_mv | 1.16414 |
| dark_col_ripple_max_mv | 6.13419 |
| lone_col_ripple_mv | 4.17929 |

## Channels

- full scale from channel 3, 40.000 fC in the settled frame
- lone (dark): frame 1 gain 0 col 0.259762 V, frame 2 gain 0 col 0.259766 V
- channel 0 (dark): frame 1 gain 0 col 0.260626 V, frame 2 gain 0 col 0.260628 V
- channel 1 (30 nA): frame 1 gain 1 col 0.575779 V, frame 2 gain 1 col 0.575779 V
- channel 2 (dark): frame 1 gain 0 col 0.260626 V, frame 2 gain 0 col 0.260628 V
- channel 3 (0.8 nA): frame 1 gain 0 col 0.533244 V, frame 2 gain 0 col 0.533268 V
- channel 4 (dark): frame 1 gain 0 col 0.260626 V, frame 2 gain 0 col 0.260628 V
- channel 5 (3 nA): frame 1 gain 1 col 0.287591 V, frame 2 gain 1 col 0.287590 V
- channel 6 (dark): frame 1 gain 0 col 0.260626 V, frame 2 gain 0 col 0.260628 V
- channel 7 (0.02 nA): frame 1 gain 0 col 0.267436 V, frame 2 gain 0 col 0.267439 V
- channel 0 frame 1: +0.2021 % of HG FS against the lone channel
- channel 0 frame 2: +0.2018 % of HG FS against the lone channel
- channel 2 frame 1: +0.2021 % of HG FS against the lone channel
- channel 2 frame 2: +0.2018 % of HG FS against the lone channel
- channel 4 frame 1: +0.2021 % of HG FS against the lone channel
- channel 4 frame 2: +0.2018 % of HG FS against the lone channel
- channel 6 frame 1: +0.2021 % of HG FS against the lone channel
- channel 6 frame 2: +0.2018 % of HG FS against the lone channel
- channel 0 settles after the bias release: ncas 7.274 us, pcas 7.531 us, vout 6.725 us
- channel 1 settles after the bias release: ncas 7.274 us, pcas 7.531 us, vout 6.753 us
- channel 2 settles after the bias release: ncas 7.274 us, pcas 7.531 us, vout 6.725 us
- channel 3 settles after the bias release: ncas 7.274 us, pcas 7.531 us, vout 6.726 us
- channel 4 settles after the bias release: ncas 7.274 us, pcas 7.531 us, vout 6.725 us
- channel 5 settles after the bias release: ncas 7.274 us, pcas 7.531 us, vout 6.728 us
- channel 6 settles after the bias release: ncas 7.274 us, pcas 7.531 us, vout 6.725 us
- channel 7 settles after the bias release: ncas 7.274 us, pcas 7.531 us, vout 6.725 us
