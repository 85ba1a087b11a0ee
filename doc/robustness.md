# Robustness record

`make robustness` runs the transfer and startup decks at typical, slow_cold and fast_hot, on the
nominal part and two mismatch samples, at carrier codes 8 and 24 (36 runs, extracted generator of
96 MOS), and counts the runs that reach their last figure. The tables below are the output of
`python3 -m tokdrive.robustness build/robustness` for each run.

Both records below were made with the three-window transfer deck (-0.25, 0 and +0.25 V, 174 us).
The deck now steps from -0.25 V straight to +0.25 V and ends at 119 us. The transfer half of
`make robustness` was rerun with the shorter deck (below); the startup deck did not change.

## 10 ns step limit

Run of this release's development with 8 runs in parallel and other simulations beside them. The
two startup runs at fast_hot, code 24, that show no last figure were stopped by signoff's 30-minute
limit, not by the simulator: they ran last, at the lowest priority, beside the clean-clone CI.

| Bench | Run | Outcome |
|---|---|---|
| transfer | fast_hot_fcode_24.0 | finished |
| transfer | fast_hot_fcode_24.0_sample_1 | finished |
| transfer | fast_hot_fcode_24.0_sample_2 | finished |
| transfer | fast_hot_fcode_8.0 | finished |
| transfer | fast_hot_fcode_8.0_sample_1 | finished |
| transfer | fast_hot_fcode_8.0_sample_2 | finished |
| transfer | slow_cold_fcode_24.0 | finished |
| transfer | slow_cold_fcode_24.0_sample_1 | finished |
| transfer | slow_cold_fcode_24.0_sample_2 | stopped at 51.7 us |
| transfer | slow_cold_fcode_8.0 | finished |
| transfer | slow_cold_fcode_8.0_sample_1 | stopped at 62.5 us |
| transfer | slow_cold_fcode_8.0_sample_2 | finished |
| transfer | typical_fcode_24.0 | finished |
| transfer | typical_fcode_24.0_sample_1 | finished |
| transfer | typical_fcode_24.0_sample_2 | finished |
| transfer | typical_fcode_8.0 | finished |
| transfer | typical_fcode_8.0_sample_1 | stopped Error: measure  stop3  when(WHEN) : out of interval |
| transfer | typical_fcode_8.0_sample_2 | finished |
| startup | fast_hot_fcode_24.0 | finished |
| startup | fast_hot_fcode_24.0_sample_1 | stopped no ring_mv printed |
| startup | fast_hot_fcode_24.0_sample_2 | stopped no ring_mv printed |
| startup | fast_hot_fcode_8.0 | finished |
| startup | fast_hot_fcode_8.0_sample_1 | finished |
| startup | fast_hot_fcode_8.0_sample_2 | finished |
| startup | slow_cold_fcode_24.0 | finished |
| startup | slow_cold_fcode_24.0_sample_1 | finished |
| startup | slow_cold_fcode_24.0_sample_2 | finished |
| startup | slow_cold_fcode_8.0 | stopped at 95.8 us |
| startup | slow_cold_fcode_8.0_sample_1 | finished |
| startup | slow_cold_fcode_8.0_sample_2 | stopped at 113.5 us |
| startup | typical_fcode_24.0 | finished |
| startup | typical_fcode_24.0_sample_1 | finished |
| startup | typical_fcode_24.0_sample_2 | finished |
| startup | typical_fcode_8.0 | finished |
| startup | typical_fcode_8.0_sample_1 | finished |
| startup | typical_fcode_8.0_sample_2 | finished |

29 of 36 runs finished.

The four 'timestep too small' stops, all at slow_cold, set the limit back to 5 ns. The transfer
run at typical, code 8, sample 1 ran out of its window, which then held 6.2 periods of 165 kHz;
the windows now hold 6.2 periods of 150 kHz.

## 5 ns step limit

Run of this release's development (commit 9a6a761 for the decks: transfer windows for 130 kHz),
`signoff sim` with 5 runs in parallel and three power runs beside them, all 36 runs complete:

| Bench | Run | Outcome |
|---|---|---|
| transfer | fast_hot_fcode_24.0 | finished |
| transfer | fast_hot_fcode_24.0_sample_1 | finished |
| transfer | fast_hot_fcode_24.0_sample_2 | finished |
| transfer | fast_hot_fcode_8.0 | finished |
| transfer | fast_hot_fcode_8.0_sample_1 | finished |
| transfer | fast_hot_fcode_8.0_sample_2 | finished |
| transfer | slow_cold_fcode_24.0 | finished |
| transfer | slow_cold_fcode_24.0_sample_1 | finished |
| transfer | slow_cold_fcode_24.0_sample_2 | finished |
| transfer | slow_cold_fcode_8.0 | finished |
| transfer | slow_cold_fcode_8.0_sample_1 | finished |
| transfer | slow_cold_fcode_8.0_sample_2 | finished |
| transfer | typical_fcode_24.0 | finished |
| transfer | typical_fcode_24.0_sample_1 | finished |
| transfer | typical_fcode_24.0_sample_2 | finished |
| transfer | typical_fcode_8.0 | finished |
| transfer | typical_fcode_8.0_sample_1 | finished |
| transfer | typical_fcode_8.0_sample_2 | finished |
| startup | fast_hot_fcode_24.0 | finished |
| startup | fast_hot_fcode_24.0_sample_1 | finished |
| startup | fast_hot_fcode_24.0_sample_2 | finished |
| startup | fast_hot_fcode_8.0 | finished |
| startup | fast_hot_fcode_8.0_sample_1 | finished |
| startup | fast_hot_fcode_8.0_sample_2 | finished |
| startup | slow_cold_fcode_24.0 | finished |
| startup | slow_cold_fcode_24.0_sample_1 | finished |
| startup | slow_cold_fcode_24.0_sample_2 | finished |
| startup | slow_cold_fcode_8.0 | finished |
| startup | slow_cold_fcode_8.0_sample_1 | finished |
| startup | slow_cold_fcode_8.0_sample_2 | finished |
| startup | typical_fcode_24.0 | finished |
| startup | typical_fcode_24.0_sample_1 | finished |
| startup | typical_fcode_24.0_sample_2 | finished |
| startup | typical_fcode_8.0 | finished |
| startup | typical_fcode_8.0_sample_1 | finished |
| startup | typical_fcode_8.0_sample_2 | finished |

36 of 36 runs finished.

Every run reached its last figure at 5 ns, so 5 ns is the longest limit that finished every run;
10 ns did not (above).

## 5 ns step limit, two-window transfer deck

`signoff sim signoff/tokdrive.toml transfer --corner typical,slow_cold,fast_hot --samples 2 --at
fcode=8,24 -j 3`, run of this release's development on commit f84dec4 with other simulations
beside it (47.6 minutes of wall time, 141 CPU minutes). The table is the transfer part of the
same count, made by `tokdrive.robustness.outcome` on each run's log.

| Bench | Run | Outcome |
|---|---|---|
| transfer | fast_hot_fcode_24.0 | finished |
| transfer | fast_hot_fcode_24.0_sample_1 | finished |
| transfer | fast_hot_fcode_24.0_sample_2 | finished |
| transfer | fast_hot_fcode_8.0 | finished |
| transfer | fast_hot_fcode_8.0_sample_1 | finished |
| transfer | fast_hot_fcode_8.0_sample_2 | finished |
| transfer | slow_cold_fcode_24.0 | finished |
| transfer | slow_cold_fcode_24.0_sample_1 | finished |
| transfer | slow_cold_fcode_24.0_sample_2 | finished |
| transfer | slow_cold_fcode_8.0 | finished |
| transfer | slow_cold_fcode_8.0_sample_1 | finished |
| transfer | slow_cold_fcode_8.0_sample_2 | finished |
| transfer | typical_fcode_24.0 | finished |
| transfer | typical_fcode_24.0_sample_1 | finished |
| transfer | typical_fcode_24.0_sample_2 | finished |
| transfer | typical_fcode_8.0 | finished |
| transfer | typical_fcode_8.0_sample_1 | finished |
| transfer | typical_fcode_8.0_sample_2 | finished |

18 of 18 runs finished.

