# Crossed corners

The five sign-off corners skew rfac and cfac one way each. The specification allows VDD 0.7 V +-5 %, 0 to 100 C,
on-die resistors +-15 % and capacitors +-10 % at tt, ss and ff, so some combinations inside those ranges are not
covered by any sign-off corner. We ran each block's shortest bench once at the four crossings below and, beside
each one, at the sign-off corner it sits closest to. A crossing differs from that corner in one or two settings
only, so any change between the two columns comes from those settings.

| crossing | process | VDD (V) | temperature (C) | rfac | cfac | neighbouring corner | differs in |
| --- | --- | --- | --- | --- | --- | --- | --- |
| x_ss_cold_rhi | SS | 0.665 | 0 | 1.15 | 0.90 | ss_cold | rfac and cfac |
| x_ff_hot_low | FF | 0.665 | 100 | 0.85 | 0.90 | ff_hot | VDD |
| x_ss_hot_fastrc | SS | 0.665 | 100 | 0.85 | 0.90 | ss_hot | rfac and cfac |
| x_ff_cold_slowrc | FF | 0.735 | 0 | 1.15 | 1.10 | ff_cold | cfac |

VDDQ equals VDD at every point. The crossings are kept in `bench/lib/corners.py` as `CROSSINGS`, next to the sign-off
`CORNERS`, and `bench/characterise/pi_sweep.py` takes a crossing by name in the same place as a corner. No sign-off
row reads them and CI does not run them. The slicer and slicer-and-demux results below were made with the versions of
`bench/characterise/slicer_bench.py` and `bench/characterise/demux_bench.py` at commit 02b2e47, whose commands are
quoted under each table. Both benches now run one sign-off corner and wire load a point for `make margins` and no
longer take a crossing.

Every figure here comes from our own run of the command under its table, with one ngspice thread, on the schematic
with no mismatch and wire 1. The neighbouring sign-off corners were rerun with the same commands, and wherever the
datasheet (section Blocks) quotes the same figure, the rerun reproduces it, apart from small differences in the
clock path at ff_hot (see there). CPU is the user plus system time of the whole command. In the commands, `POINT`
is a corner or crossing name and `RUN` is a scratch folder outside the repository.

## Judged rows

| row | limit | result at the crossings |
| --- | --- | --- |
| interpolator largest step | at most 6 ps, monotonic over 64 codes | met at all four (4.34 to 5.79 ps), but the bench's own verdict fails at x_ss_cold_rhi (see Clock path) |
| slicer trim step | at most 2 mV | missed at x_ss_cold_rhi and x_ss_hot_fastrc (2.88 mV), met at x_ff_hot_low (not monotonic) and x_ff_cold_slowrc |
| CTLE peaking | 6.5 to 7.5 dB at tt only, in the lane's loading | held by the model bench (7.11 dB at tt); this block bench reports 4.72 to 8.17 dB at the crossings |
| demux | no bit error, positive setup and hold slack | met at x_ss_cold_rhi and x_ff_cold_slowrc, not measured at x_ff_hot_low and x_ss_hot_fastrc because the bench stops |

## CTLE and bias

These figures are for the retuned degeneration (1100 ohm, 270 fF), rerun at every point after the retune; the first
pass at the crossings was made with the earlier 1500 ohm and 240 fF.

| figure | tt | ss_cold | x_ss_cold_rhi | ff_hot | x_ff_hot_low | ss_hot | x_ss_hot_fastrc | ff_cold | x_ff_cold_slowrc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DC gain (dB) | 3.52 | 2.63 | 3.13 | 3.40 | 2.95 | 2.68 | 2.15 | 4.32 | 4.32 |
| peaking (dB) | 6.67 | 5.47 | 6.00 | 6.48 | 5.81 | 5.70 | 4.72 | 7.95 | 8.17 |
| peak frequency (GHz) | 4.10 | 3.74 | 3.57 | 4.93 | 4.71 | 2.96 | 3.91 | 4.50 | 3.91 |
| output pole (GHz) | 13.0 | 15.1 | 12.4 | 14.9 | 15.3 | 12.5 | 15.9 | 11.5 | 11.3 |
| level spacing, upper / lower eye (mV) | 220.4 / 216.0 | 237.1 / 166.1 | 243.5 / 179.0 | 168.9 / 233.6 | 195.2 / 201.9 | 208.5 / 188.7 | 207.9 / 174.8 | 204.2 / 252.3 | 204.2 / 252.3 |
| spacing mismatch (%) | 2.0 | 35.2 | 30.5 | -32.1 | -3.4 | 10.0 | 17.3 | -21.1 | -21.1 |
| output common mode at the mid level (V) | 0.508 | 0.528 | 0.518 | 0.488 | 0.476 | 0.493 | 0.505 | 0.501 | 0.501 |
| CTLE / bias power (mW) | 0.358 / 0.035 | 0.286 / 0.033 | 0.227 / 0.033 | 0.571 / 0.037 | 0.394 / 0.033 | 0.265 / 0.033 | 0.333 / 0.033 | 0.399 / 0.037 | 0.399 / 0.037 |

The block bench drives the pad from 40 ohm alone, so its peaking reads about 0.45 dB below the lane's loading (7.11 dB
at tt in the model bench).

Command: `SPICE_USERINIT_DIR=RUN ngspice -b ctle_ac_POINT.sp`, run in `RUN/ctle`, where `ctle_ac_POINT.sp` is a
copy of `bench/parts/ctle_ac.sp` with its model include (`7nm_TT.pm`, `7nm_SS.pm` or `7nm_FF.pm`), `.param` and `.temp`
lines set for the point and its two `analog/` includes made absolute. `RUN/.spiceinit` sets `num_threads=1` and
loads the BSIM-CMG OSDI model.

Most of the change in peaking follows rfac, which scales the degeneration resistor. Slow transistors with fast
passives (x_ss_hot_fastrc) lose 1.0 dB of peaking and 0.5 dB of DC gain against ss_hot, and fast transistors with
slow capacitors (x_ff_cold_slowrc) gain 0.22 dB of peaking against ff_cold while the peak moves down from 4.50 to
3.91 GHz. Note that x_ff_cold_slowrc differs from ff_cold in cfac only, so its DC figures are the same. The spacing
mismatch, already open at three sign-off corners, is 30.5 % at x_ss_cold_rhi, 17.3 % at x_ss_hot_fastrc and -21.1 %
at x_ff_cold_slowrc. Lowering VDD at ff_hot brings it from -32.1 % to -3.4 %, so at FF the spacing depends on the
supply as much as on the process.

## Threshold generator

| figure | ss_cold | x_ss_cold_rhi | ff_hot | x_ff_hot_low | ss_hot | x_ss_hot_fastrc | ff_cold | x_ff_cold_slowrc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| vref at code 0 / 32 / 63 (x VDDQ) | 0.7012 / 0.7511 / 0.7995 | 0.7009 / 0.7510 / 0.7996 | 0.7009 / 0.7510 / 0.7997 | 0.7010 / 0.7510 / 0.7996 | 0.7010 / 0.7510 / 0.7996 | 0.7014 / 0.7511 / 0.7994 | 0.7006 / 0.7509 / 0.7998 | 0.7006 / 0.7509 / 0.7998 |
| vref step, smallest to largest (mV) | 0.940 to 1.056 | 0.970 to 1.056 | 1.072 to 1.167 | 0.964 to 1.056 | 0.955 to 1.056 | 0.921 to 1.056 | 1.105 to 1.167 | 1.105 to 1.167 |
| tap spacing at scale 0 / 9 / 15 (mV) | 50.1 / 84.7 / 107.9 | 50.0 / 84.7 / 107.9 | 55.3 / 93.6 / 119.3 | 50.0 / 84.7 / 107.9 | 50.1 / 84.7 / 107.9 | 50.1 / 84.7 / 107.9 | 55.2 / 93.7 / 119.4 | 55.2 / 93.7 / 119.4 |
| vthp - vthn (mV) | 104.6 | 110.2 | 123.2 | 107.7 | 104.9 | 99.3 | 135.9 | 135.9 |
| threshold minus eye centre, upper / lower (mV) | -8.02 / -3.96 | -7.97 / -3.63 | 11.53 / -10.00 | -3.51 / -0.79 | -5.65 / -1.95 | -6.16 / -2.35 | 8.27 / -12.33 | 8.27 / -12.33 |
| power at code 32 (uW) | 95 | 74 | 163 | 122 | 84 | 107 | 114 | 114 |
| CPU (s) | 19.3 | 27.8 | 25.8 | 12.9 | 14.1 | 8.7 | 19.7 | 15.6 |

Command: `SPICE_USERINIT_DIR=RUN ngspice -b references_dc_POINT.sp`, run in `RUN/refs`, with the copy of
`bench/parts/references_dc.sp` edited as for the CTLE. At tt the same deck gives the datasheet's figures again.

Every point converged (no failed operating point), the vref steps are monotonic everywhere, and with `zero` set
vthp - vthn stays below 1 uV. The tap spacing depends on VDDQ alone. The thresholds sit closer to the eye centres
at x_ff_hot_low than at ff_hot, as the CTLE's spacings do. This DC bench does not see cfac, so x_ff_cold_slowrc
repeats ff_cold.

## Slicer

| figure | ss_cold | x_ss_cold_rhi | ff_hot | x_ff_hot_low | ss_hot | x_ss_hot_fastrc | ff_cold | x_ff_cold_slowrc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| offset at trim code 0 / 64 / 127 (mV) | -80.0 / 7.06 / 107.1 | -63.3 / 5.81 / 86.2 | -89.8 / -2.81 / 102.6 | -75.6 / 0.94 / 90.4 | -70.2 / 6.69 / 91.1 | -97.4 / 3.69 / 120.1 | -57.8 / 0.44 / 71.8 | -55.4 / 1.44 / 69.6 |
| mean trim step (mV) | 1.47 | 1.18 | 1.51 | 1.31 | 1.27 | 1.71 | 1.02 | 0.98 |
| step from code 31 to 32 / 63 to 64 / 64 to 65 / 95 to 96 (mV) | 3.38 / 3.75 / 0.75 / 4.75 | 1.37 / 2.38 / 0.50 / 2.88 | -1.00 / -1.50 / 0.88 / -0.38 | -1.13 / 0.63 / 0.75 / 0.63 | 4.75 / 5.63 / 0.38 / 6.25 | 0.50 / 2.88 / 0.88 / 2.50 | 0.12 / -0.38 / 0.50 / 0.38 | 1.87 / 0.88 / 0.38 / 1.75 |
| largest single step (mV) | 4.75 | 2.88 | 1.50, not monotonic | 1.13, not monotonic | 6.25 | 2.88 | 0.50, not monotonic | 1.88 |
| trip point rise after a 1 decision, code 64 (mV) | 1.88 | 2.00 | 7.00 | 6.25 | 5.75 | 6.13 | 2.75 | 2.63 |
| CPU (s) | 256 | 257 | 256 | 255 | 267 | 209 | 251 | 251 |

Command: `python3 bench/characterise/slicer_bench.py --corners POINT --skip timing,aperture,kickback,power,cap --run RUN/slicer/POINT`
(input common mode 0.45 V, refp = refn, the bench's default codes 0, 31, 32, 63, 64, 65, 95, 96 and 127).

The bench steps only the four code pairs above, which hold the segment carries, so the largest single step is the
largest of those four. The other codes were not stepped. ff_cold now has its code 127 figure, which the datasheet
lacks.

The trim currents flow through resistors that scale with rfac and switches that do not, so every segment's weight
against the sum of the binary bits shifts with rfac and with the process. The segments were matched at tt. At the
two slow crossings the carries are smaller than at ss_cold and ss_hot, but 2.88 mV is still above the 2 mV limit.
At FF the carries come out short, so the trim is not monotonic at x_ff_hot_low as at ff_hot and ff_cold. The
decision memory is about 6 mV at 100 C and 2 mV at 0 C, at both processes, which matters for the demux bench below.

## Clock path

| figure | ss_cold | x_ss_cold_rhi | ff_hot | x_ff_hot_low | ss_hot | x_ss_hot_fastrc | ff_cold | x_ff_cold_slowrc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| largest step (ps) | 4.36 | 4.34 | 6.10 | 5.05 | 4.49 | 4.42 | 7.01 | 5.79 |
| smallest step (ps) | 2.29 | 3.18 | 2.16 | 2.54 | 1.73 | 2.83 | 1.85 | 2.25 |
| monotonic | yes | yes | yes | yes | yes | yes | yes | yes |
| integral nonlinearity (ps) | 2.45 | 1.66 | 6.37 | 4.41 | 2.63 | 1.74 | 7.10 | 5.96 |
| data to edge (ps) | 61.1 to 62.6 | 61.0 to 62.6 | 61.0 to 63.3 | 60.9 to 63.0 | 60.8 to 62.6 | 60.8 to 62.6 | 61.1 to 63.3 | 61.2 to 63.1 |
| duty-cycle error of ckd (ps) | -16.2 | -9.9 | +8.2 | +6.6 | -28.4 | -19.1 | +8.9 | +8.1 |
| quadrature error (ps) | +2.35 | -0.99 | -1.34 | -1.29 | +3.16 | -1.25 | -1.31 | -1.11 |
| clock buffer rise, 10 to 90 % (ps) | 22.0 | 18.7 | 14.3 | 15.4 | 25.6 | 21.8 | 12.5 | 13.7 |
| ck0 rise, 20 to 80 % (ps) | not reached | 96.9 | 62.2 | 68.1 | not reached | not reached | 54.9 | 66.4 |
| power wck_rx / pi / clkbuf (mW) | 1.10 / 0.045 / 0.20 | 1.05 / 0.046 / 0.17 | 1.61 / 0.135 / 0.24 | 1.28 / 0.092 / 0.19 | 1.00 / 0.058 / 0.20 | 0.96 / 0.057 / 0.17 | 1.66 / 0.129 / 0.23 | 1.90 / 0.123 / 0.27 |
| bench verdict | PASS | FAILED (edge count at the end of the run) | FAILED (step) | PASS | PASS | PASS | FAILED (step) | PASS |
| CPU (s) | 900 | 950 | 1040 | 1068 | 912 | 937 | 970 | 837 |

Command: `python3 bench/characterise/pi_sweep.py POINT --workdir RUN/pi/POINT` (all 64 codes and the wrap, codes held 1 ns, 2 ps
maximum step, the real slicer on the clock pins).

Every crossing meets the interpolator row. At FF the largest steps fall in the middle of each quadrant (codes 5 to
7, 21 to 23, 37 to 39 and 53 to 55) and grow as the shaped phases get faster. Two adjacent phases mix linearly only
while their edges overlap, and their spacing is 62.5 ps. At ff_cold the 20 to 80 % rise of ck0 is 54.9 ps and the
largest step 7.01 ps, so this sign-off corner misses the 6 ps limit (the datasheet has no ff_cold sweep). The
crossing x_ff_cold_slowrc slows that edge to 66.4 ps with cfac at 1.10 and comes in at 5.79 ps. The lower supply at
x_ff_hot_low slows it from 62.2 to 68.1 ps, and its largest step falls from 6.10 to 5.05 ps. At ss_cold and the two
hot SS points ck0 never reaches 80 % of VDD (0.521 V at most at x_ss_hot_fastrc), so the bench has no 20 to 80 %
figure there.

At x_ss_cold_rhi the bench printed `FAIL ckd_s0: runt or glitch` and the same for ckd_s1, although every step and
timing figure passed. The last falling edge of ckd_s0 crosses mid-rail 0.4 ps before the transient stops at 65 ns
and has only fallen to 0.31 V by then, so it is counted at mid-rail but never completes its swing. That edge
belongs to the end of the run and not to the circuit. With each code held 1.00046875 ns the sweep ends at 65.03 ns,
between edges, and passes with the same figures to 0.01 ps (1123 CPU s). The command was
`python3 bench/characterise/pi_sweep.py x_ss_cold_rhi --hold 1.00046875 --workdir RUN/pi/x_ss_cold_rhi_hold`.
A first try at 1.01 ns also ended inside an edge and gave no figures (941 CPU s). The bench can fail like this at
any point where an output edge lands within a few ps of the stop time.

The ff_hot rerun gives the datasheet's largest step (6.10 ps) but not all of its other figures. The clock buffer
rise is 14.3 ps against 13.0 ps there, and the duty-cycle error and data to edge differ by 0.1 to 0.2 ps. We quote
our own run.

## Slicers and demux

| figure | ss_cold | x_ss_cold_rhi | ff_hot | x_ff_hot_low | ss_hot | x_ss_hot_fastrc | ff_cold | x_ff_cold_slowrc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| worst setup slack (ps) | 54.7 (retime) | 59.0 (retime) | stopped | stopped | stopped | stopped | 53.3 (odd_edge_early) | 54.8 (odd_edge_early) |
| worst hold slack (ps) | 46.0 (even_edge_out2) | 51.1 (even_edge_out2) | stopped | stopped | stopped | stopped | 60.3 (even_edge_rank2) | 61.9 (even_edge_rank2) |
| q stable before / after ck2 (ps) | 173 / 317 | 181 / 310 | | | | | 206 / 288 | 201 / 292 |
| bit errors / bits checked | 0 / 240 | 0 / 240 | | | | | 0 / 240 | 0 / 240 |
| demux power (mW) | 0.063 | 0.055 | | | | | 0.079 | 0.088 |
| slicer clock-to-q, data / edge (ps) | 31.2 / 51.3 | 29.0 / 47.4 | | | | | 18.5 / 28.7 | 19.5 / 29.7 |
| edge inputs centred on (mV) | 9.93 / 9.93 | 8.51 / 8.51 | | | | | 2.23 / 2.19 | 3.27 / 3.23 |
| CPU (s) | 245 | 279 | 240 | 283 | 309 | 218 | 311 | 240 |

Command: `python3 bench/characterise/demux_bench.py POINT RUN/demux/POINT --centre-edges`, as `make demux-bench` runs it
(transistor slicers at trim code 64, 20 words, seed 20261). Slack has 25 ps already taken off.

Where the bench ran, the demux met both rows, and each crossing's slacks differ from its neighbour's by 5.1 ps at
most. At x_ff_hot_low and x_ss_hot_fastrc, as at ff_hot and ss_hot, the bench stopped with
`no transitions at the input of even_edge_out1`. The stop comes from the stimulus, not from a flop. With their inputs mostly within +-0.1
mV of their own thresholds, the edge slicers at 100 C carry about 6 mV of memory of their previous decision, so
they settle into 1, 0, 1, 0. The half-rate flop `even_edge_early` samples that stream on every `ck2` edge, sees the
same value each time, and leaves its successor nothing to time. At x_ff_hot_low the edge slicer `d4` toggled 46
times in the run after the first 1.4 ns, once a decision, while `even_edge_early` moved once.

We also ran the same command without `--centre-edges` at the hot points. It stopped in the same place at
x_ff_hot_low, ss_hot and x_ss_hot_fastrc, because the edge slicers' thresholds there lie above most of the inputs,
so a 1 comes almost only from the 10 mV ones. At ff_hot, where the threshold at code 64 is below zero, it ran
through with 0 errors in 240 bits, 54.9 ps of setup slack (odd_edge_early) and 61.9 ps of hold slack
(even_edge_rank2), 192 to 249 CPU s a run.

## What failed or stopped

- Slicer trim step above 2 mV at x_ss_cold_rhi (2.88 mV from code 95 to 96) and at x_ss_hot_fastrc (2.88 mV from 63
  to 64). The neighbouring ss_cold and ss_hot miss by more (4.75 and 6.25 mV). The segment weights do not track the
  binary bits over rfac and process.
- Slicer trim not monotonic at x_ff_hot_low (-1.13 mV from code 31 to 32), as at ff_hot and ff_cold. The step is
  within 2 mV in size.
- Interpolator bench verdict FAILED at x_ss_cold_rhi on an edge count, from an edge cut off by the end of the run.
  The steps (4.34 ps at most, monotonic) meet the row, and the run with codes held 1.00046875 ns passes.
- Interpolator largest step 7.01 ps at ff_cold, a sign-off corner, above the 6 ps limit. ff_hot misses by 0.10 ps
  as the datasheet already says. Both crossings next to them pass because their slower phase edges keep the
  interpolation more linear.
- Demux rows not measured at x_ff_hot_low and x_ss_hot_fastrc. The bench stops at the edge path, as described
  above, with and without `--centre-edges`. The demux itself showed no fault at any point where the bench ran.
- CTLE peaking is 5.39 dB at x_ss_hot_fastrc and 9.03 dB at x_ff_cold_slowrc, outside the tt window at both ends.
  The row binds at tt only, so this is reported and not judged.

Not run at the crossings: the slicer's clock-to-q, aperture, kickback, power and input capacitance (the bench fixes
their corners), the lane, the model bench and any run with wire 2.
