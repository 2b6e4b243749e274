# Column at slow

The bench column_long runs eight channels on one bias and one co-simulated sequencer from power-down, beside a lone dark channel with its own bias, supply and references, for two frames after the wake-up count.

Figures are from the schematic of the bias, OTA, loads and S/H with the extracted core, at the slow corner (ss, 1.7 V, -40 C, high R and C). They were made by `signoff sim signoff/column.toml column_long --corner slow --out build/column_slow` (`make column-slow`) on commit 3641a9a, in 73.7 minutes of wall time and 60.3 CPU-minutes.

A held sample is the mean of col over the four clk cycles before it is read, 2 us after smp falls. Settle times run from pd falling, which releases nb and pb, to the last time that the node's mean over one clk cycle leaves 1 mV of its value where the first frame starts.

The bench has no rows. The rows column_dark_error and column_wakeup are judged in CI on the bench column, which stops after the first frame.

## Figures

| Figure | Value |
|---|---|
| dark_error_pct_fs | 0.0164431 |
| wakeup_us | 12.63 |
| hg_full_scale_mv | 425.76 |
| bias_release_us | 0.63 |
| settle_nb_us | 6.95226 |
| settle_pb_us | 6.86528 |
| settle_ncas_max_us | 7.31885 |
| settle_pcas_max_us | 7.57769 |
| settle_vout_max_us | 6.82042 |
| vref_shift_max_uv | 253.248 |
| dark_vout_error_mv | -0.0121213 |
| nb_ripple_mv | 0.534047 |
| lone_nb_ripple_mv | 0.492578 |
| pb_ripple_mv | 0.0444769 |
| dark_col_ripple_max_mv | 1.26431 |
| lone_col_ripple_mv | 0.342813 |
| first_frame_error_pct_fs | 0.00445994 |

## Channels

- full scale from channel 3, 40.000 fC in the last frame
- lone (dark): frame 1 gain 0 col 0.259955 V, frame 2 gain 0 col 0.259952 V
- channel 0 (dark): frame 1 gain 0 col 0.259885 V, frame 2 gain 0 col 0.259882 V
- channel 1 (30 nA): frame 1 gain 1 col 0.575698 V, frame 2 gain 1 col 0.575698 V
- channel 2 (dark): frame 1 gain 0 col 0.259885 V, frame 2 gain 0 col 0.259882 V
- channel 3 (0.8 nA): frame 1 gain 0 col 0.532420 V, frame 2 gain 0 col 0.532439 V
- channel 4 (dark): frame 1 gain 0 col 0.259885 V, frame 2 gain 0 col 0.259882 V
- channel 5 (3 nA): frame 1 gain 1 col 0.287497 V, frame 2 gain 1 col 0.287497 V
- channel 6 (dark): frame 1 gain 0 col 0.259885 V, frame 2 gain 0 col 0.259882 V
- channel 7 (0.02 nA): frame 1 gain 0 col 0.266689 V, frame 2 gain 0 col 0.266687 V
- channel 0 frame 1: -0.0163 % of HG FS against the lone channel
- channel 0 frame 2: -0.0164 % of HG FS against the lone channel
- channel 2 frame 1: -0.0163 % of HG FS against the lone channel
- channel 2 frame 2: -0.0164 % of HG FS against the lone channel
- channel 4 frame 1: -0.0163 % of HG FS against the lone channel
- channel 4 frame 2: -0.0164 % of HG FS against the lone channel
- channel 6 frame 1: -0.0163 % of HG FS against the lone channel
- channel 6 frame 2: -0.0164 % of HG FS against the lone channel
- channel 0 settles after the bias release: ncas 7.319 us, pcas 7.578 us, vout 6.791 us
- channel 1 settles after the bias release: ncas 7.318 us, pcas 7.578 us, vout 6.820 us
- channel 2 settles after the bias release: ncas 7.319 us, pcas 7.578 us, vout 6.791 us
- channel 3 settles after the bias release: ncas 7.319 us, pcas 7.578 us, vout 6.792 us
- channel 4 settles after the bias release: ncas 7.319 us, pcas 7.578 us, vout 6.791 us
- channel 5 settles after the bias release: ncas 7.319 us, pcas 7.578 us, vout 6.794 us
- channel 6 settles after the bias release: ncas 7.319 us, pcas 7.578 us, vout 6.791 us
- channel 7 settles after the bias release: ncas 7.319 us, pcas 7.578 us, vout 6.791 us
