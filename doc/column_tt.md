# Column at tt

The bench column_long runs eight channels on one bias and one co-simulated sequencer from power-down, beside a lone dark channel with its own bias, supply and references, for two frames after the wake-up count.

Figures are from the schematic of the bias, OTA, loads and S/H with the extracted core, at the tt corner (tt, 1.8 V, 25 C). They were made by `signoff sim signoff/column.toml column_long --corner tt --out build/column_tt` (`make column-tt`) on commit 38c9bdd, in 56.5 minutes of wall time and 56.5 CPU-minutes.

A held sample is the mean of col over the four clk cycles before it is read, 2 us after smp falls. Settle times run from pd falling, which releases nb and pb, to the last time that the node's mean over one clk cycle leaves 1 mV of its value where the first frame starts.

The bench has no rows. The rows column_dark_error and column_wakeup are judged in CI on the bench column, which stops after the first frame.

## Figures

| Figure | Value |
|---|---|
| dark_error_pct_fs | 0.0129083 |
| wakeup_us | 12.63 |
| hg_full_scale_mv | 486.188 |
| bias_release_us | 0.63 |
| settle_nb_us | 3.18876 |
| settle_pb_us | 3.12668 |
| settle_ncas_max_us | 3.57354 |
| settle_pcas_max_us | 3.79891 |
| settle_vout_max_us | 2.23806 |
| vref_shift_max_uv | 615.697 |
| dark_vout_error_mv | -0.00471486 |
| nb_ripple_mv | 0.600394 |
| lone_nb_ripple_mv | 0.51863 |
| pb_ripple_mv | 0.033765 |
| dark_col_ripple_max_mv | 1.17998 |
| lone_col_ripple_mv | 0.368911 |
| first_frame_error_pct_fs | 0.00176953 |

## Channels

- full scale from channel 3, 40.000 fC in the last frame
- lone (dark): frame 1 gain 0 col 0.337941 V, frame 2 gain 0 col 0.337943 V
- channel 0 (dark): frame 1 gain 0 col 0.337880 V, frame 2 gain 0 col 0.337880 V
- channel 1 (30 nA): frame 1 gain 1 col 0.697232 V, frame 2 gain 1 col 0.697233 V
- channel 2 (dark): frame 1 gain 0 col 0.337880 V, frame 2 gain 0 col 0.337880 V
- channel 3 (0.8 nA): frame 1 gain 0 col 0.649095 V, frame 2 gain 0 col 0.649103 V
- channel 4 (dark): frame 1 gain 0 col 0.337880 V, frame 2 gain 0 col 0.337880 V
- channel 5 (3 nA): frame 1 gain 1 col 0.368297 V, frame 2 gain 1 col 0.368296 V
- channel 6 (dark): frame 1 gain 0 col 0.337880 V, frame 2 gain 0 col 0.337880 V
- channel 7 (0.02 nA): frame 1 gain 0 col 0.345653 V, frame 2 gain 0 col 0.345653 V
- channel 0 frame 1: -0.0127 % of HG FS against the lone channel
- channel 0 frame 2: -0.0129 % of HG FS against the lone channel
- channel 2 frame 1: -0.0127 % of HG FS against the lone channel
- channel 2 frame 2: -0.0129 % of HG FS against the lone channel
- channel 4 frame 1: -0.0127 % of HG FS against the lone channel
- channel 4 frame 2: -0.0129 % of HG FS against the lone channel
- channel 6 frame 1: -0.0127 % of HG FS against the lone channel
- channel 6 frame 2: -0.0129 % of HG FS against the lone channel
- channel 0 settles after the bias release: ncas 3.574 us, pcas 3.799 us, vout 2.238 us
- channel 1 settles after the bias release: ncas 3.574 us, pcas 3.799 us, vout 2.238 us
- channel 2 settles after the bias release: ncas 3.574 us, pcas 3.799 us, vout 2.238 us
- channel 3 settles after the bias release: ncas 3.574 us, pcas 3.799 us, vout 2.238 us
- channel 4 settles after the bias release: ncas 3.574 us, pcas 3.799 us, vout 2.238 us
- channel 5 settles after the bias release: ncas 3.574 us, pcas 3.799 us, vout 2.238 us
- channel 6 settles after the bias release: ncas 3.574 us, pcas 3.799 us, vout 2.238 us
- channel 7 settles after the bias release: ncas 3.574 us, pcas 3.799 us, vout 2.238 us
