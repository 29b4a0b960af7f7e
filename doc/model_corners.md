# Model bench at every corner

The model bench measured the model's tables on the transistor blocks at each corner with seed-1 mismatch,
then trained the logic on the model and searched its jitter tolerance. `make -j4 model-corners` runs the
corners side by side and writes this page from their run folders. The smallest trim step is in mV, at the
code it starts from, and may be negative.

| corner | ended | trained | jitter tolerance at 2 MHz (UIpp) | jitter tolerance at 100 MHz (UIpp) | smallest trim step | largest interpolator step (ps) | CPU (s) | started |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | yes | 1 | 2.571 | 0.352 | 0.09 at 111 | 6.96 | 2268 | 2026-12-21 04:16 UTC |
| ss_hot | no |  |  |  |  |  | 2210 | 2026-12-21 03:35 UTC |
| ss_cold | yes | 1 | 2.579 | 0.356 | 0.88 at 121 | 6.37 | 2254 | 2026-12-21 04:16 UTC |
| ff_hot | yes | 0 |  |  | -1.70 at 31 | 8.56 | 2304 | 2026-12-21 03:35 UTC |
| ff_cold | yes | 1 | 1.941 | 0.276 | -0.13 at 31 | 9.05 | 2425 | 2026-12-21 03:35 UTC |

## Commands

    python3 bench/benches/model.py build/runs/model_tt --corner tt
    python3 bench/benches/model.py build/runs/model_ss_hot --corner ss_hot
    python3 bench/benches/model.py build/runs/model_ss_cold --corner ss_cold
    python3 bench/benches/model.py build/runs/model_ff_hot --corner ff_hot
    python3 bench/benches/model.py build/runs/model_ff_cold --corner ff_cold

## Failures

- ss_hot: ctle_dc.txt column out_mv does not rise at every row
- ff_hot: the loop at rest failed 1 check (FAIL 1118716: training ended in state 15 with flags 2), so the jitter tolerance was not measured
