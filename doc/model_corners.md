# Model bench at every corner

The model bench measured the model's tables on the transistor blocks at each corner with seed-1 mismatch,
then trained the logic on the model and searched its jitter tolerance. `make -j4 model-corners` runs the
corners side by side and writes this page from their run folders. The smallest trim step is in mV, at the
code it starts from, and may be negative. The clock spacing error is the interpolator table's cke, ckdb or
ckeb furthest from its quarter of a period after ckd, and the loop error at rest is the peak sampling error
of the data instants with 1 ps rms random jitter on every instant.

| corner | ended | trained | jitter tolerance at 2 MHz (UIpp) | jitter tolerance at 100 MHz (UIpp) | loop error at rest (ps) | smallest trim step | largest interpolator step (ps) | worst clock spacing error (ps) | CPU (s) | started |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | yes | 1 | 2.571 | 0.352 | 17.2 | 0.09 at 111 | 6.96 | +4.2 | 1785 | 2026-12-21 08:03 UTC |
| ss_hot | yes | 1 | 0.851 | 0.091 | 24.5 | 0.59 at 9 | 6.79 | -29.9 | 1683 | 2026-12-21 08:03 UTC |
| ss_cold | yes | 1 | 2.579 | 0.356 | 12.0 | 0.88 at 121 | 6.37 | -17.4 | 1792 | 2026-12-21 08:03 UTC |
| ff_hot | yes | 0 |  |  |  | -1.70 at 31 | 8.56 | +8.6 | 1689 | 2026-12-21 08:03 UTC |
| ff_cold | yes | 1 | 1.941 | 0.276 | 17.1 | -0.13 at 31 | 9.05 | +9.8 | 1818 | 2026-12-21 08:03 UTC |

## Trained codes

The codes that training ended on, also where it did not reach data, and the loop at rest where it ran.

| corner | interpolator code | vref_code | scale | trims of slicers 0 to 5 | worst residual (mV) | vref error (mV) | code span at rest |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23 | 43 | 7 | 68 72 59 18 79 54 | 4.14 | -0.67 | 6 |
| ss_hot | 17 | 25 | 7 | 67 68 63 17 73 51 | 3.92 | 0.89 | 9 |
| ss_cold | 18 | 50 | 7 | 68 66 63 13 76 50 | 4.27 | 0.66 | 6 |
| ff_hot | 33 | 63 | 9 | 75 75 58 32 72 56 | 4.51 | 0.27 |  |
| ff_cold | 25 | 40 | 7 | 79 79 61 15 80 55 | 4.78 | -0.08 | 6 |

## Commands

    python3 bench/benches/model.py /work/runs/mc14/model_tt --corner tt
    python3 bench/benches/model.py /work/runs/mc14/model_ss_hot --corner ss_hot
    python3 bench/benches/model.py /work/runs/mc14/model_ss_cold --corner ss_cold
    python3 bench/benches/model.py /work/runs/mc14/model_ff_hot --corner ff_hot
    python3 bench/benches/model.py /work/runs/mc14/model_ff_cold --corner ff_cold

## Failures

- ff_hot: the loop at rest failed 1 check (FAIL 1118716: training ended in state 15 with flags 2), so the jitter tolerance was not measured
