# Pomtra datasheet

Pomtra receives one PAM3 read-data pin at 8 GBd (12 Gb/s, three bits in two symbols) on ASAP7 at 0.7 V. The
forwarded 4 GHz WCK arrives in four phases, so the lane has the right frequency from the start and only tracks
phase: a bang-bang loop in logic moves a 64-code interpolator by at most one code every 16 symbols.

Every figure here comes from a pre-layout schematic in ngspice (no block is drawn), from the logic in Icarus, or
from the logic's closed-loop bench around the real-number model, and names the bench and corner that made it. The
logic's bench runs the model on tables measured on the transistor blocks at tt with no mismatch (`bench/lib/tables.py`,
kept in `tests/cases/model_tt`); the model bench measures its own at its corner with seed-1 mismatch.
The lane figures come from the sign-off bench `lane`, and the interpolator's, the offsets' and the CTLE's peaking
from the sign-off benches `pi`, `offset` and `ctle`. The other block figures come from the block benches in
`bench/characterise` and `bench/parts`, run once each while the blocks were designed, not in CI.

## What changed against the published loop, and why

- The clock is forwarded. The bench supplies a half-rate 4 GHz WCK as quadrature phases through 100 ohm with
  20 ps edges, so there is no frequency acquisition, only phase.
- Only full-swing transitions (-1 to +1 and +1 to -1) feed the phase detector. They are the only ones that cross
  zero at mid-UI, so the edge slicers compare with zero and every other boundary is ignored.
- The loop updates once a word (16 symbols, 2 ns), which matches the 500 MHz word clock. The 2 GHz deserialiser
  counts votes as symbols arrive, so the code moves 0.75 word clocks after a word's last bits are taken in
  (`tb/phase_loop_tb.sv`, RTL).
- Timing and offsets come from transistors: the slicers, demux and interpolator are ASAP7 circuits, and the lane's
  start code comes from the real logic run on timing measured on those circuits.

## The lane

The sign-off bench `lane` runs at eight points: tt, ss_hot and ss_cold at both wire loads, and ff_hot and ff_cold
with wire loads doubled. Every point is the lane of the specification, trained and with mismatch:

1. It measures the model's tables at its own corner and wire load with seed-1 mismatch: the pad's pulse, the CTLE's
   element values and device tables, the references at the `vref_code` nearest the pad's measured mid level, the
   trim table, each slicer's offset, and the interpolator at every fourth code with the codes between filled in
   straight lines.
2. The real `rx_logic` trains on the model from reset (Verilator): calibration, `vref`, acquisition, alignment and
   the `scale` scan.
3. Each slicer's own threshold is measured on transistors with its trained trim and its references at their lane
   levels for the trained `vref_code` and `scale`.
4. The whole transistor lane runs with the same seed-1 mismatch on the trained codes, with the logic live in
   `d_cosim` from the trained interpolator code: 8 words (128 symbols, 192 bits) through the channel. The deck
   starts from an operating point that holds every node, the references, bias and CTLE at their own mismatched
   point, so `vref` does not drift over the compared symbols.
5. The model writes its own CTLE output on the same pattern and codes, and both are measured by the specification's
   definition and, at each data clock's own sampling instants, level by level.

The bench counts an upper decision without its lower one as a symbol error, refuses a correlation with the
pattern below 0.9 (a dead lane), and requires the latency to lie within two symbols of the one that the deck's
timing gives. The energy is taken block by block, each block on a 0 V source of its own, the termination
included, and the blocks must add up to the supplies within 1 %.

The figures below come from `signoff sim signoff/pomtra.toml lane` at all eight points on commit 2163240, on this
project's 8-core machine with up to 30 simulations at a time (schematic, no layout, seed-1 mismatch), with `ck2` and
each `q` loaded by the logic's input stage (the kit's BUFx4 and INVx1 cells) beside their routes. The model's
eye is the model's own on the same pattern and codes, and its error is 100 x (model - transistors) / transistors, the
sign kept.

| corner | wire | symbol errors / compared | checker errors / compared | eye height (mV) | eye width (UI) | model eye (mV) | model error (%) | energy (pJ/bit) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | 0 / 108 | 0 / 48 | 182.5 | 0.776 | 181.7 | -0.46 | 0.195 | 877 |
| tt | 2 | 0 / 104 | 0 / 64 | 182.8 | 0.768 | 182.3 | -0.28 | 0.208 | 862 |
| ss_hot | 1 | 0 / 108 | 0 / 48 | 161.9 | 0.720 | 161.3 | -0.39 | 0.142 | 861 |
| ss_hot | 2 | 0 / 108 | 0 / 64 | 161.9 | 0.704 | 161.8 | -0.11 | 0.156 | 834 |
| ss_cold | 1 | 0 / 108 | 0 / 48 | 143.5 | 0.760 | 143.8 | +0.21 | 0.155 | 834 |
| ss_cold | 2 | 0 / 108 | 0 / 48 | 143.6 | 0.760 | 143.9 | +0.20 | 0.171 | 839 |
| ff_hot | 2 | 0 / 104 | 0 / 64 | 99.2 | 0.800 | 99.0 | -0.14 | 0.264 | 884 |
| ff_cold | 2 | 0 / 108 | 0 / 64 | 160.7 | 0.776 | 159.7 | -0.62 | 0.244 | 886 |

With the logic's clocking, host port and lock rule of this datasheet live in the lane, the lane at tt (`signoff sim
signoff/pomtra.toml lane --corner tt` on commit 398a844) again made no symbol error in 108 compared (104 with wire
loads doubled), with eyes of 182.5 and 182.8 mV and 0.776 and 0.768 UI, 0.195 and 0.208 pJ/bit and 670 and 719 CPU
s. Its checker compared 48 and 64 symbols, 16 fewer at wire 1 than before, because the checker now sees each word one
word later. The synthesised logic is not in the energy row: the flow puts it at 3.69 mW at the typical library
(section Implementation), about 0.31 pJ/bit at 12 Gb/s, beside the lane's 0.195 pJ/bit.

So short a run proves no error rate: it shows only that these 128 symbols were decided right, on every point. The
model's eye agrees within 0.62 % at every point (it was up to 25.6 % off at ff_hot, CI's run of ed822f2, before the
model's CTLE became its own circuit).

The model is also held to the transistors' levels. At each data clock's own sampling instants (ckd's and ckdb's, the
model read at the same phases after the same symbols' launches), the bench takes each eye's centre and height, the top
of +1 and the bottom of -1, and the outer transitions' mean zero crossing, on both waveforms. The table gives the
model minus the transistors, the worse clock of the two, and `vref` on transistors over the compared symbols.

| corner | wire | upper / lower centre (mV) | upper / lower height (mV) | top of +1 / bottom of -1 (mV) | crossing (ps) | vref drift (mV) | vref - pad mid (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | +1.07 / +0.19 | -0.24 / +1.35 | +1.67 / -1.45 | -0.17 | -0.037 | +0.27 |
| tt | 2 | +0.60 / +0.11 | -0.48 / +0.99 | +0.87 / -1.36 | -0.17 | -0.068 | -0.84 |
| ss_hot | 1 | +0.54 / -0.13 | -0.49 / +0.94 | +0.93 / -1.09 | -0.07 | -0.021 | +0.79 |
| ss_hot | 2 | +0.21 / -0.37 | -0.39 / +2.28 | +1.26 / -1.20 | -0.11 | -0.024 | +1.84 |
| ss_cold | 1 | +0.32 / +0.37 | -0.43 / +0.47 | +0.77 / -0.22 | -0.19 | -0.031 | +0.58 |
| ss_cold | 2 | +0.26 / +0.24 | -0.45 / +0.39 | +0.37 / -0.38 | -0.18 | -0.031 | +0.58 |
| ff_hot | 2 | +1.05 / +0.16 | +0.34 / +1.39 | +1.51 / -0.62 | -0.19 | -0.067 | +0.03 |
| ff_cold | 2 | +1.33 / -0.12 | -1.02 / +1.80 | +2.16 / -2.01 | -0.16 | -0.064 | -0.30 |
| budget | | +-1 | +-5 | +-10 | +-1 | +-0.1 | +-2 |

Every figure meets its budget but the upper eye's centre at tt with nominal wire loads, ff_hot and ff_cold (1.05 to
1.33 mV, pending `model_centre_upper_wire1` and `model_centre_upper_wire2`). At those points the top of the model's 0
level sits 0.8 to 1.8 mV above the transistors' while its outer levels agree within 2.2 mV. The model has no term yet
for the slicers' kickback, which the plan puts at 0.5 to 1.3 mV of eye centre (Pomtra architecture, Revision 3). The
lane's own integration tolerance (`reltol=2e-3`) moves the
transistors' DC output by up to 0.8 mV against a run at `reltol=1e-5` (the CTLE's DC sweep at tt, design session),
so part of a 1 mV budget is the simulator's.

![The model's CTLE output over the transistors' at tt and at ff_cold with wire loads doubled](model_vs_lane.png)

Training, the loop's own sampling phase and each data slicer's threshold against its own eye's centre at its own
clock's instants, on the same run. The opening at the loop's phase is the smaller inner opening over the samples
that the data slicers' clocks take, and the loop's phase is the worse of ckd's and ckdb's mean phase, against the
middle of the span over which both eyes are open. The code excursion is the code's largest distance from the
trained start code during the run.

| corner | wire | trained code / vref_code / scale / words | opening at the loop's phase (mV) | loop phase from eye middle (ps) | code excursion | threshold errors 0 / 1 / 2 / 3 (mV) | tables / training / front-end op / deck CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | 23 / 31 / 7 / 1120 | 151.9 | -2.7 | -2 | -11.6 / +26.9 / -30.1 / +13.1 | 438 / 49 / 0.5 / 355 |
| tt | 2 | 51 / 30 / 7 / 1134 | 150.1 | -5.2 | -2 | -20.8 / +20.0 / -30.8 / +2.0 | 428 / 49 / 0.5 / 350 |
| ss_hot | 1 | 16 / 12 / 7 / 1049 | 153.4 | -23.3 | -2 | -20.3 / +23.9 / -48.1 / +11.2 | 427 / 50 / 1.2 / 347 |
| ss_hot | 2 | 47 / 13 / 7 / 1007 | 145.3 | +16.4 | -2 | -30.6 / +22.3 / -33.3 / +20.1 | 412 / 52 / 0.8 / 337 |
| ss_cold | 1 | 16 / 37 / 7 / 1205 | 129.9 | -12.8 | -1 | -11.2 / +13.2 / -21.1 / -6.5 | 434 / 49 / 0.7 / 314 |
| ss_cold | 2 | 13 / 37 / 7 / 1461 | 131.0 | -12.8 | -4 | -13.4 / +14.1 / -21.7 / -1.0 | 428 / 49 / 1.1 / 326 |
| ff_hot | 2 | 55 / 50 / 5 / 1312 | 87.9 | -6.0 | -2 | +10.3 / +10.1 / +2.4 / +1.8 | 435 / 49 / 0.7 / 364 |
| ff_cold | 2 | 58 / 27 / 8 / 1065 | 123.7 | -4.8 | -4 | -13.1 / +25.6 / -25.6 / +17.3 | 440 / 49 / 0.9 / 361 |

The trained thresholds still miss their own eyes' centres by up to 48 mV, although the model's eye centres now sit
within 1.3 mV of the transistors'. What is left is the slicers' own trip at their working thresholds, which moves by
1 to 16 mV at tt once the references sit there and which neither calibration nor the model sees (pending
`threshold_upper_tt`, `threshold_lower_tt`, `slicer_offset_at_threshold`); the slicer's revision 2 trains each data
threshold on its own eye. The plan's threshold-placement line of 3 mV holds four terms, which the table sets beside
what this run measured:

| term | plan | measured here |
| --- | --- | --- |
| the model's eye centre | 1 mV | up to 1.33 mV (ff_cold, wire 2) |
| half a trim step | at most 1 mV (the slicer's revision 2) | up to 3.1 mV with today's trim, whose step reaches 6.25 mV at ss_hot |
| the crossing's share | about 0.4 mV a ps at the best phase, 1.3 mV a ps 15 ps from it | crossing within 0.19 ps, so 0.08 mV at the best phase and 0.25 mV 15 ps from it |
| the training scan's pattern | 0.5 mV | not built (the slicer's revision 2) |
| sum | 3 mV | 3.08 mV with the revision-2 step, 5.2 mV with today's trim |
| threshold error on transistors | within 3 mV | -48.1 to +26.9 mV, today's calibration at zero |

At ss_hot the two data clocks sit 25.4 and 27.8 ps apart (wire 1 and 2) around the eye's middle, the interpolator's
duty-cycle error (pending `pi_duty_cycle`).

Energy by block (pJ/bit) over six word clocks of traffic in CI's run of ed822f2, each block on its own supply source.
The totals in the first table moved by at most 0.001 pJ/bit since. The blocks add up to the supplies within 1 % at
every point, and the total excludes the termination, which is measured on the pad's own source. Bias draws nothing
from the lane's supplies, because its 50 uA comes from the bench's `iref`.

| corner | wire | ctle | references | slicer0 | wck_rx | pi | clkbuf | demux | six slicers | termination | total less termination |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | 0.0324 | 0.0094 | 0.0012 | 0.1179 | 0.0077 | 0.0133 | 0.0062 | 0.0075 | 0.2294 | 0.1945 |
| tt | 2 | 0.0323 | 0.0094 | 0.0017 | 0.1194 | 0.0064 | 0.0201 | 0.0100 | 0.0103 | 0.2288 | 0.2080 |
| ss_hot | 1 | 0.0232 | 0.0069 | 0.0011 | 0.0830 | 0.0042 | 0.0121 | 0.0058 | 0.0066 | 0.2044 | 0.1417 |
| ss_hot | 2 | 0.0233 | 0.0069 | 0.0015 | 0.0833 | 0.0054 | 0.0187 | 0.0096 | 0.0092 | 0.2036 | 0.1563 |
| ss_cold | 1 | 0.0288 | 0.0085 | 0.0011 | 0.0914 | 0.0031 | 0.0118 | 0.0055 | 0.0064 | 0.2348 | 0.1555 |
| ss_cold | 2 | 0.0288 | 0.0085 | 0.0015 | 0.0918 | 0.0049 | 0.0184 | 0.0093 | 0.0092 | 0.2347 | 0.1708 |
| ff_hot | 2 | 0.0517 | 0.0147 | 0.0020 | 0.1375 | 0.0147 | 0.0225 | 0.0109 | 0.0121 | 0.2583 | 0.2640 |
| ff_cold | 2 | 0.0338 | 0.0098 | 0.0018 | 0.1420 | 0.0149 | 0.0219 | 0.0104 | 0.0114 | 0.2250 | 0.2442 |

A lane point took 834 to 886 CPU s in the run above, with more simulations than cores, of which 412 to 440 s went to
its tables, 49 to 52 s to training (most of it Verilator's build of the model) and 314 to 364 s to the lane deck,
within the 20-minute budget and over the 600 s aim on this machine (pending `lane_cpu`). Side by side at tt with nominal wire loads, this tree (commit
f2df439, with the training's model built at Verilator's own flags) took 886 CPU s and the tree before the
model's revision (commit 37ed82c) 882 s: tables 498 against 519 s, training 48 against 29 s, the lane deck 307 against
302 s, a difference within what two such pairs differ by. CI's run of ed822f2 gave 1723 to 1818 s a point on another
machine, so CPU figures are compared only within one run.

## Sign-off

CI's test command on commit d7cc01d, with the demux that divides on `ckd` alone and its sign-off bench, was run in a
clean clone with an empty HOME on this project's 8-core machine and ended SIGNOFF OPEN in 4954 s (82.6 minutes), over
the 45-minute limit and the 30-minute aim (pending `ci_time`). The spec check took 3116 s (49 of 55 items passed, every
failed row on the pending list), the faults 1606 s (4 of 4 caught, the layout fault rerunning the logic's flow) and
the 734 tests 223 s. Each bench ran its own decks one after another, one ngspice thread each:

| bench | runs | CPU a run (s) | CPU in all (s) |
| --- | --- | --- | --- |
| `lane` | 8 points, tables and training included | 677 to 796 | 5955 |
| `demux` | 5 corners at both wire loads | 635 to 847 | 7718 |
| `pi` | 5 corners | 493 to 527 | 2571 |
| `offset` | 5 corners | 346 to 372 | 1796 |
| `flow` | once, one core | 1753 | 1753 |
| `model` | tt | 1490 | 1490 |
| `rtl` | once | 268 | 268 |
| `ctle` | 5 corners | 0.5 to 0.8 | 3 |

The benches came to 21 553 CPU s, and the layout fault ran the flow again. The run of commit 69aaca7 before it, whose
demux differs only in three comments, ended the same way in 4905 s with every row's figure equal.

CI's test command on commit 68aa0c4, with the logic's clocking, host port, lock rule and flow, was run in a clean clone
with an empty HOME on this project's 8-core machine and stopped in its faults, after 18 minutes, once its spec check
(1587 s, 20 of 47 items passed) had shown five lane points that could not train on the model (ss_hot and ss_cold at both
wire loads and ff_cold with wire loads doubled, acquisition time-out, section Training). The lock rule was mended in
commit 90ce575. In that run the flow bench gave +52.46 ps of setup slack at WC, +19.51 ps of hold slack at BC and no
violation in 1580 CPU s, the model bench 2.628 and 0.378 UIpp of jitter tolerance in 1377 CPU s, the lane points that
trained 668 to 680 CPU s, `pi` 439 to 475 s, `offset` 328 to 335 s and `rtl` 241 s. The runs below come from the logic
before this revision.

CI's test command on commit 77707b7, run in a clean clone with an empty HOME on this project's 8-core machine with
nothing else running, ended SIGNOFF OPEN in 2268 s (37.8 minutes), under the 45-minute limit and over the 30-minute
aim: the spec check took 1516 s (35 of 47 items passed, every failed row on the pending list), the faults 499 s (3 of
3 caught) and the 658 tests 245 s. Each bench ran its own decks one after another, one ngspice thread each, so these
CPU figures compare within the run:

| bench | runs | CPU a run (s) | CPU in all (s) |
| --- | --- | --- | --- |
| `lane` | 8 points, tables and training included | 652 to 730 | 5397 |
| `offset` | 5 corners | 349 to 356 | 1768 |
| `pi` | 5 corners | 468 to 531 | 2485 |
| `model` | tt (tables 631, jitter-tolerance search 697) | 1391 | 1391 |
| `ctle` | 5 corners | 0.5 to 0.9 | 3 |
| `rtl` | once | 203.0 | 203 |

The benches come to 11 247 CPU s. The run of commit 309ee9b before it ended OPEN in 2510 s with 12 317 CPU s of
benches on the same machine (lane points of 696 to 745 s), with the same jitter tolerance (2.60264 and 0.345881 UIpp)
and model eye-centre errors (1.06973 mV at tt, 1.28629 mV at ff_cold with wire loads doubled).
The run of commit 4a60f60 before those, whose code differs only by the model's CTLE pulse integrated twice (a few
thousand steps), ended OPEN in 2797 s with 14 020 CPU s of benches (lane points of 796 to 909 s): whole runs on this
machine differ by about a tenth from one to the next. The run below is the one before the model's
revision.

CI's test command on commit ed822f2, in a clean clone with an empty HOME, ended SIGNOFF OPEN in 4860 s (81 minutes) of wall time
on this project's 8-core machine, over the 45-minute limit and the 30-minute aim, with nothing else on the machine.
Its spec check took 4573 s: the lane's rows at all eight points, the logic's rows, `ctle_peaking`, `offset_draws`,
`pi_monotonic`, `pi_codes` and the jitter-tolerance rows were met, and every row that failed stands on the pending
list. The faults took 100 s and the 404 tests 169 s.

| bench | runs | CPU a run (s) | CPU in all (s) |
| --- | --- | --- | --- |
| `lane` | 8 points, tables and training included | 1723 to 1818 | 14117 |
| `offset` | 5 corners | 957 to 1021 | 4972 |
| `pi` | 5 corners | 1190 to 1267 | 6124 |
| `model` | tt | 1808 | 1808 |
| `ctle` | 5 corners | 0.8 to 2.6 | 7 |
| `rtl` | once | 84.0 | 84 |

The benches come to 27 112 CPU s, 56.5 minutes of eight cores however they are ordered. Training and mismatch in
every lane point took each point from 997 to 1130 CPU s (CI's run of ca4b375) to 1723 to 1818 s, of which the tables
take 978 to 1039 s even with the interpolator at every fourth code. The sign-off starts the benches in the order of
the specification's rows, so the model bench began after 46 minutes, when the lane points, the offset bench and
three interpolator corners had ended, and it ended the spec check alone.

The model whose CTLE is its own circuit changes these sums. On this machine, in the hand runs named in the sections
above, the model bench at tt took 1481 s (1191 s with the interpolator at every fourth code, not taken) and the
logic's bench 204 s, where the former model's model bench took 782 s and its logic bench 41 s side by side.

All three faults were caught on the shortest bench their mechanism reaches: the termination returned to vss and the
CTLE's degeneration capacitor a decade off by `ctle_peaking` (in patched copies at tt in the design session, 20.9 dB
with the DC gain at -54.9 dB, and 0.678 dB), the early and late votes swapped by `rtl_failures`.

## Logic

The receive logic (`rtl/rx_logic.sv`) takes the demux's twelve bits a `ck2` cycle. The deserialiser makes the
500 MHz word clock and the early and late votes, and nearly everything runs on that word clock: the phase loop, the
PRBS checker and generator, offset calibration, the training sequencer and the word side of the registers. The host
side of the register port runs on the host's own clock `hclk`, which has no fixed relation to the word clock. Every
flop resets asynchronously to a known value with its release synchronised to its own clock, so the logic comes out of
reset right with `ck2` stopped, as it is while the demux holds its divider.

### Host port

| port | direction | bits | use |
| --- | --- | --- | --- |
| `hclk` | in | 1 | host clock, 500 MHz to 1 GHz |
| `reg_write` | in | 1 | write request, high for one `hclk` cycle |
| `reg_read` | in | 1 | read request, high for one `hclk` cycle |
| `reg_address` | in | 5 | register address, with the request |
| `reg_write_data` | in | 32 | write data, with the request |
| `reg_busy` | out | 1 | high from the `hclk` edge that takes the request until the access has ended |
| `reg_read_data` | out | 32 | read data, valid when `reg_busy` falls and held until the next access |

The host raises `reg_write` or `reg_read` for one cycle and waits for `reg_busy` to fall before its next access.
Each access goes to the word clock as a toggled request through a two-flop synchroniser, and the word side answers
with a toggled acknowledge. The address and data stay in host-side registers until the acknowledge is back, so the
word side always reads them stable. A write lands exactly once, on the word clock edge that takes its request, and a
CTRL write turns start, go and checker restart into one-word pulses on that same edge, together with the CTRL fields
that it sets. A read captures every counter and status field on the edge that takes it, and the host side picks the
addressed one out of that snapshot. A read of SYMBOLS as it passes 0x0000fff0 to 0x00010000 therefore returns one of
the two, never a mix.

The held address and data and the snapshot cross between the clocks without a synchroniser, because the handshake
keeps them stable for at least two cycles of the clock that reads them. The constraints must declare `hclk` as its own
clock and give these paths a maximum delay of one `hclk` period rather than a false path.

#### Watchdog

The word side toggles a heartbeat flop on every word. The host side synchronises it and counts `hclk` cycles since its
last change, and after 64 cycles without one it calls the word clock lost. With `hclk` at 500 MHz to 1 GHz the
heartbeat is seen to change every one or two cycles, so 64 cycles are 32 to 64 words. Below 500 MHz the host can
sample the heartbeat at the same level for a long time and see a loss that is not there. When the word clock is lost:

- FLAGS bit 7 is set and stays set until the next start, and STATUS bit 14 is set for as long as the loss lasts.
- An access waiting for its acknowledge ends at once, and every access made during the loss ends on the next cycle.
  Reads return the last snapshot with the two bits above, and writes are dropped. A request that was already in
  flight when the clock stopped lands when it returns, before any new access.
- If the sequencer was in a step with a time-out, that step's flag shows in FLAGS at once: flag 0 in CAL, 1 in VREF,
  2 in ACQ and ALIGN, 4 in SCALE. The same flags go to the sequencer, which enters FAIL with them on the first
  words after the clock returns.

The host side learns the sequencer's step from a copy that crosses bit by bit. It reads that copy only after 64
cycles without a heartbeat, when the word side has long been frozen.

### Clocking

The word clock is `ck2` divided by four in a Johnson pair that nothing but one kit buffer reads
(`deser_i.word_clock_buffer`), so the clock tree sees no logic as a sink and the constraints can name the buffer's
output as a generated clock. The deserialiser's `ck2` registers load a word, its vote counts and the last cycle's
vote bits once every four cycles, two `ck2` cycles before the word clock rises, and hold them for four. Every path
from `ck2` to the word clock therefore has two `ck2` cycles of setup and three of hold, counted from the launch, and
the constraints say so with a multicycle. The deserialiser's testbench checks that window at every word.

| path | launched on | captured on | time allowed |
| --- | --- | --- | --- |
| demux `q` to the deserialiser | demux flops | `ck2` | one `ck2` cycle, 500 ps |
| vote decode, vote bits, running counts | `ck2` | `ck2` | 500 ps each stage |
| word and votes into the word domain | `ck2` | word clock | 1000 ps (multicycle) |
| votes to `code` and `sel` | `ck2` | word clock | 1000 ps (multicycle) |
| checker, sequencer, calibration, registers | word clock | word clock | 2000 ps |

The checker, the sequencer and calibration read each word once more registered on the word clock, so their logic
has the whole word period. Their counts (ones in a word, errors in a word) are adder trees. The votes alone go
straight to the loop, which adds the three cycles' counts and the last cycle's bits and compares the sum against
levels made from its own accumulator and threshold registers. The `sel` words of the codes on either side come from
the code register too, so only the vote sum, two compares and a multiplexer lie between the `ck2` registers and
`sel`. The code moves on the word clock edge two `ck2` cycles after the word's votes are complete, three `ck2` cycles
after the last bits of the word reach the deserialiser (`tb/phase_loop_tb.sv` measures 1500 ps from that capture to
the `sel` change).

Calibration sees each word one word later than before, so it now lets three words of decisions at the old trim go
by after each step (40 words a calibration).

### Registers

Every read comes from the snapshot, so VREF, SCALE and TRIM0 to TRIM5 are read back as the values the lane used on
the edge that took the read (trained, or the register values in manual mode). Counters are 32 bits and saturate.

| address | name | bits |
| --- | --- | --- |
| 0x00 | CTRL | 0 start (pulse), 1 go (pulse), 2 manual, 3 hold, 4 override, 5 checker restart (pulse), 9:8 PRBS select (0 PRBS7, 1 PRBS15, 2 PRBS31) |
| 0x01 | STATUS | 3:0 state, 5:4 wanted far-end pattern (1 middle level, 2 PRBS), 6 waiting for go, 7 lock provisional, 8 locked, 9 data, 10 checker seeded, 11 input stuck, 12 calibration busy, 13 calibration done, 14 word clock lost now |
| 0x02 | FLAGS | 0 calibration time-out, 1 vref time-out, 2 acquisition time-out, 3 alignment time-out, 4 scale time-out, 5 an edge slicer beyond its trim range, 6 a go outside the two waits (dropped), 7 word clock lost since the last start; cleared by start |
| 0x03 | CAL_FAIL | 5:0 one bit a slicer whose offset is beyond the trim range |
| 0x04 | CODE | 5:0 interpolator code |
| 0x05 | OVERRIDE_CODE | 5:0 target of the override, reached one code a word the shorter way round |
| 0x06 | LOOP | 3:0 accumulator threshold (reset 2), 5:4 lock window of 32 x 2^n words (reset 3, 256 words) |
| 0x07 | VREF | 5:0 `vref_code` (reset 19) |
| 0x08 | SCALE | 3:0 `scale` (reset 9; training starts from 4) |
| 0x09 to 0x0e | TRIM0 to TRIM5 | 6:0 trim code of slicers 0 to 5 (reset 64) |
| 0x10 | SYMBOL_ERRORS | 31:0 checker's symbol errors |
| 0x11 | BIT_ERRORS | 31:0 checker's bit errors |
| 0x12 | SYMBOLS | 31:0 symbols compared |
| 0x13 | INVALID | 31:0 invalid thermometer codes (upper without lower) |
| 0x14 | RESEEDS | 7:0 seeds dropped after a burst |

Slicers are numbered 0 even upper, 1 even lower, 2 odd upper, 3 odd lower, 4 even edge, 5 odd edge.

### Training

A write of CTRL.start runs the sequence below. The host answers each wait by setting the far end's pattern and
writing CTRL.go, and every time-out of a step that follows a wait counts from that write, never from the wait.

| state | what happens | ends | time-out and flag |
| --- | --- | --- | --- |
| 1 CAL | input parked at `vref`, thresholds zeroed; 30 words for the references to settle, then a 7-step successive approximation on all six trims at once (3 words of flush and 16 decisions a step, a final rail check) | calibration done (70 words) | watchdog only, flag 0, FAIL; a slicer railed against its range gets its CAL_FAIL bit, and an edge slicer that does so ends training (flag 5, FAIL) |
| 2 SETTLE | input unparked | 8 words | |
| 3 WAIT_MID | wants the far end at its middle level | go | none |
| 4 VREF | thresholds zeroed; one `vref_code` step at a time toward an even split of the four data slicers (64 decisions), 30 words before the first count and 12 after each step | even split or the second reversal | 1024 words or a rail, flag 1, FAIL |
| 5 WAIT_PRBS | wants PRBS | go | none |
| 6 ACQ | loop live with the search step; lock when a window of 256 words has no search step and either at least 16 reversals with at most one turn in four, or a span of at most 6 codes with at least 2 reversals | lock (provisional) | 4096 words, flag 2, FAIL |
| 7 ALIGN | checker restarted; it must seed and then compare 16 words in a row without error | 16 clean words | 128 words, flag 3, back to ACQ |
| 8 SCALE | loop live; each `scale` code gets 12 words to settle, up to 8 to seed and 16 counted; the middle of the longest error-free run is kept | scan done | 1024 words, flag 4, FAIL |
| 9 DATA | loop live without search, checker counting | | |

Lock is judged on the code alone, one window after another, with counters that restart at each window. A turn is a
reversal that comes straight after another, so a code that goes up, down, up has one turn. At the reset loop
threshold of 2 a locked loop steps on most words, and its latency makes it overshoot, so it runs up and down over a
few codes and seldom turns. It does so while it tracks jitter, because the jitter only moves the middle of those
runs. Under random edge votes each step takes its direction independently of the last, so about half of the
reversals are turns, and the code steps on fewer words because the votes of a word partly cancel. The span cannot
tell the two apart, because a loop tracking 0.3 UIpp at 2 MHz sweeps ten codes or more in a window, and neither can
the share of steps that reverse.

The rule was set on `signoff sim` of the rtl bench at commit 50b905c, before the logic's clocking and host port
were merged, and the table gives the same bench at commit 398a844, with both. The bench prints the closest windows of
256 words on each side (`lock_tracking_*` and `lock_random_*`). The tracking windows are the first acquisition
windows of `train_tt` and of the 65 trainings in `acquire_all`, and every acquisition and data window of the two
jitter cases. In the run of 50b905c, 0.33 to 0.48 of the steps reverse where the loop tracks and 0.37 to 0.65 under
random votes. The further seeds are hand runs of the bench's own build at commit 8083c56 (`rx_bench +case=random_votes
+votes_seed=N` for N from 1 to 16, 16 acquisition windows each), read with the bench's own parser.

| windows | count | steps in a window | turns per reversal |
| --- | --- | --- | --- |
| loop tracking (bench, 398a844) | 101 | 189 or more | 0.123 or less |
| random votes, seeds 7, 3 and 11 (bench, 398a844) | 48 | 141 or fewer | 0.339 or more |
| random votes, seeds 1 to 16 (hand runs) | 256 | 150 or fewer | 0.312 or more |
| rule | | | at most 0.25 |

No random window had a quarter of its reversals or fewer as turns. The rule first also asked for steps on at least 160
words a window, and CI's run of commit 68aa0c4 then failed to train on the model at five lane points (ss_hot and
ss_cold at both wire loads, ff_cold with wire loads doubled). Where the interpolator's two data clocks sit apart (its
duty-cycle error, pending `pi_duty_cycle`), their votes cancel, and the locked loop stepped on only 92 to 146 words a
window (at ss_hot 100 to 110 steps and 4 turns in 35 or 36 reversals, at ss_cold 124 to 134 steps and 12 turns in
46 to 48 reversals, at ff_cold with wire loads doubled 144 to 146 steps and no turn in 51 or 52 reversals), in the
bench's build at commit 0e3b689 on those points' own tables, case `train_tt`. The step count is gone, and with it those five points reached data with no error in 3408 to 3424
symbols (hand runs of the bench's build at commit 90ce575 on the same tables). CI's run of 90ce575 still left the lane's
training at ss_cold with wire loads doubled without lock, so a window also locks, as under the first rule, when its
code stays within 6 codes with at least 2 reversals; random votes met neither clause in the bench's three seeds
(the rtl bench at the final commit). The rule also asks for 16 reversals a window,
which keeps out a code that slews onto lock in one direction. Hand runs of `train_jitter_2mhz` and
`train_jitter_100mhz` at the same commit, with `+sj_uipp` in place of the case's amplitude, locked in the first window
and reached data with no error in 2048 words up to 1.5 UIpp at 2 MHz and 0.3 UIpp at 100 MHz, the largest amplitudes
tried. The rule is sized for the reset settings of LOOP (threshold 2, 256-word windows). A higher threshold makes a
locked loop step on fewer words, and a shorter window gives random votes fewer reversals to show themselves, so those
settings are for characterisation only.

The `scale` scan runs with the loop live, as in data, so the loop keeps tracking jitter while each code is counted.

The vref search stops on its second reversal rather than its first because a POD far end idles at its top level
until the host's request reaches it. The code then climbs on saturated counts, and the first count on the middle
level only turns the search round.

Calibration has no time-out of its own on the word clock, because its successive approximation always ends after
70 words. Only a stopped word clock can hold it, and then the watchdog ends it. Every other step with a time-out also
ends on the watchdog when the word clock stops (section Watchdog).

In manual mode (CTRL.manual) the sequencer sits in DATA with the register values of the trims, `vref_code` and
`scale`, and clearing the bit returns it to IDLE. The transistor lane deck runs the logic this way from reset, with
the code that training on the model found as the reset code, and the trims, `vref_code` and `scale` that it found on
the deck's register sources. Training itself starts acquisition at `scale` 4, below the register default of 9, so
that at ff_hot the CTLE's +1 level clears the upper threshold while the loop acquires.

### The logic's bench

The sign-off bench `rtl` builds `rx_logic` with the model in Verilator and runs seventeen cases, each a run that
ends in a verdict, then resets the whole logic in Icarus with `ck2` stopped and reads every address through the host
port. In every case the host clock runs at 1733 ps against the word clock's 2000 ps. The model runs on the typical
corner's tables
with one set of slicer offsets (-12.4, 7.9, 21.3, -5.6, 14.2 and -18.7 mV at the CTLE output, typed in as a
stand-in for a mismatch draw). The figures below come from CI's run of commit 02b2e47, on the former model and its tt
tables (431 checks, none failed, 73.9 CPU s). On the model whose CTLE is its own circuit and its tt tables, measured
again with `make model-tables`, the bench passed all 441 checks in 204.4 CPU s (`signoff sim` of the rtl bench,
commit 7593d0d); each case now also holds the CTLE on its device tables' grid. Its case figures were not copied into
the table below. With the host port on `hclk`, the bench passed all 15 417 checks of its thirteen cases in 297.2 CPU s
(`signoff sim` of the rtl bench, commit 4fbbdf4), and the three host port cases and the reset test below give that
run's figures. The three cases added with the present lock rule come from the run at commit 50b905c named under
Training, in which the bench passed all 467 checks in 256.1 CPU s. With all of it merged (commit 398a844) the bench
passed all 16 879 checks of its seventeen cases, with 0 of 3528 output bits unknown in the reset test, in 296.3 CPU s.

| case | what it does | result |
| --- | --- | --- |
| `train_tt` | whole training, then 200 words of data | data after 1355 words; trims 67, 50, 37, 63, 44, 72 leave -0.98 to -0.07 mV at the CTLE output; `vref_code` 43 (537.8 mV against a 538.4 mV middle level); `scale` 7; code 53; 0 symbol errors |
| `cal_fail` | slicer 3 offset by +120 mV | CAL_FAIL 001000 after 65 words, the other five trimmed |
| `acquire_all` | override to each of the 64 codes, then train | all 64 reach data with the code within 3 of its first lock (modulo one UI), 0 symbol errors in 40 words each |
| `random_votes` | edge slicers replaced by random bits after calibration | no word of lock in 6000, acquisition time-out, FAIL |
| `random_votes_seed3`, `random_votes_seed11` | the same with the random bits' seed 3 or 11 in place of 7 | no word of lock, acquisition time-out, FAIL |
| `train_jitter_2mhz` | whole training, then 2048 words of data, under 0.3 UIpp of sinusoidal jitter at 2 MHz on the far end's launch and 1 ps rms of random jitter on every sampling instant | lock in the first window, data with no flag, 0 symbol errors in 32784 |
| `train_jitter_100mhz` | the same under 0.1 UIpp at 100 MHz | lock in the first window, data with no flag, 0 symbol errors in 32784 |
| `handshake` | far end idling high and answering each go 100 words late, go written 5000 words after each wait begins, one go during calibration | no time-out while waiting, only the early-go flag, `vref_code` 43, 0 symbol errors in 1616 |
| `override` | target half the codes away from the code in data, loop live until the override takes over | one move a word, as many as the codes from the start to the target, one `sel` wire each |
| `idle` | far end idles high for 500 words in data | code unchanged, checker flags stuck, reseeds on PRBS, 0 errors in 1616 |
| `burst` | 160 symbols corrupted in data | one reseed, code unchanged, 0 errors in 1616 after it |
| `edge_stuck` | both edge slicers offset beyond the trim range | CAL_FAIL 110000, FAIL with flag 5, no lock |
| `manual` | register values in manual mode, then manual cleared | data on the register values, then IDLE on the trained ones |
| `host_async` | 600 random writes and reads in IDLE with random gaps, go and checker restart among them, then training and random reads of SYMBOLS in data until it passes 0x00010200 | every write in the word domain's copy when busy falls, 600 accesses taken for 600 made, 43 go and 46 restart pulses of one word for as many written; 298 SYMBOLS reads, each a value the counter held during the read and none lower than the last, one of them across the carry into bit 16 (0x0000ffd0 to 0x00010050 during the read, 0x00010020 read); 49 to 76 accesses in each 100 ps of the word |
| `clock_stop_cal` | `ck2` stopped five words into calibration with a read in flight, restarted after 40 more accesses | the read released after 69 `hclk` cycles, FLAGS 0x81 (calibration time-out, word clock lost) 70 cycles after the stop, every later access over within 2 cycles and the write among them dropped; FAIL with flag 0 once `ck2` is back, and a start clears both flags |
| `clock_stop_reset` | `rstn` pulsed with `ck2` stopped, every address read, then `ck2` restarted | no unknown output, every access over within 63 `hclk` cycles, FLAGS 0x80 and STATUS 0x4000; IDLE once `ck2` runs, the lost-clock flag kept, and a write read back through the handshake |
| reset test | `rx_logic` reset with `ck2` stopped, in Icarus | 0 of 3528 output bits unknown, the host port's included |

Every case also checks that each `sel` change toggles exactly one wire at least a word after the last, and that the
model's assertions never fired. The model simulated 1.26 million symbols in `acquire_all`. So short a run proves no
error rate, and the model has no noise yet beyond what a case adds.

### Implementation

The logic goes through the kit's stock OpenROAD flow on asap7 (`flow/run.sh`, with `flow/config.mk` and
`flow/rx_logic.sdc`). Yosys reads the RTL through `read_slang` and maps it at the slow corner, and the flow then times
and repairs it at two Liberty corners in every step, with global and detailed routing to the end. After the flow, the
script reads the routed design once for each corner in a session of its own, on the flow's own extraction, and writes
`reports/asap7/rx_logic/base/6_flow.rpt`, which the sign-off bench `flow` reads. One corner is loaded at a time because
with both loaded a generated clock's latency up to its divider comes from the slow corner at the fast one too, and the
word clock's hold paths then read about 100 ps short. The power at the typical corner is written to `6_power_tt.txt`
beside it.

| corner | library | use |
| --- | --- | --- |
| WC | SS NLDM, 0.63 V, 100 °C | synthesis, repair, setup |
| BC | FF NLDM, 0.77 V, 25 °C | repair, hold |
| TT | TT NLDM, 0.70 V | power only |

Every check at both corners carries an on-chip derate of 5 % (`set_timing_derate -early 0.95 -late 1.05`, on cells and
nets), and every clock an uncertainty of 20 ps for setup and 10 ps for hold.

| clock | source | period (ps) |
| --- | --- | --- |
| `ck2` | port `ck2`, from the demux | 500 |
| `wclk` | generated, `ck2` divided by 4, on `deser_i.word_clock_buffer/Y` | 2000 |
| `hclk` | port `hclk`, once the register port has its own clock | 1000 |

The word clock is created on the clock buffer's output rather than on the divider, because a generated clock on a
register's own output stops the clock tree builder. The words and votes that the deserialiser loads on slot 3 are
taken by the word clock two `ck2` cycles later and hold for four, so paths from `ck2` to `wclk` take a multicycle of 2
for setup and 3 for hold, both counted in `ck2` cycles from the launch. For example, a word loaded at 0 ps is taken at
1000 ps and changes again at 2000 ps, which leaves it 1000 ps of setup and 1000 ps of hold.

| ports | constraint |
| --- | --- |
| `q` | input delay 150 to 350 ps from `ck2`, since the demux holds `q` for 150 ps on each side of the rising `ck2` |
| `rstn` | at most 500 ps to every reset pin, no hold check (released through synchronisers) |
| `sel`, `trim`, `vref_code`, `scale`, `zero`, `park`, `pattern_upper`, `pattern_lower` | output delay 0 to 1000 ps from `wclk`, so that a `sel` step reaches the interpolator within half a word clock |
| `reg_write`, `reg_read`, `reg_address`, `reg_write_data` | input delay 50 to 400 ps from `hclk` |
| `reg_read_data`, `reg_busy` | output delay 0 to 400 ps from `hclk` |

The `hclk` part of the SDC applies only when the port exists. Until then the register port runs on the word clock, and
its delays (50 to 800 ps) count from the word clock's arrival at the `wclk` pin, where the host takes it. The host
clock is set at 1 GHz, the fastest that we expect a memory controller to run its register bus, so that a slower host
is covered. Host and word domains cross by a request and acknowledge through two-flop synchronisers, with the data
bus held while the request is in flight. We do not declare them as asynchronous clock groups, because OpenSTA then
drops every check on those paths, a maximum delay included. Instead the crossings lose their hold checks, and each is
bounded by one period of its destination clock (2000 ps into the word domain, 1000 ps into the host's), which is the
least time between the request's launch and the edge that takes the data.

The stock flow buffers every port, and a buffer on the `wclk` output made the tree builder take the word clock's net
as already built (CTS-0105). The word clock then reached its registers through the one BUFx4, which alone took
about 760 ps. Only inputs get port buffers now (`BUFFER_PORTS_ARGS = -inputs`). Timing repair after the tree covers the worst
10 % of failing endpoints, which took 48 s where repairing all of them ran over 15 minutes on one core without moving
the worst slack.

The figures below come from the sign-off bench `flow` on one core (`signoff sim signoff/pomtra.toml flow -j 1` at
commit 0e3b689, 27.4 minutes of wall time), and the picture of the routed logic, `doc/logic_layout.png`, from the
same run (`make logic-layout`).

| figure | value |
| --- | --- |
| standard cells, fill excluded | 9804 |
| worst setup slack, WC | +52.5 ps (`deser_i.late_count` to `deser_i.late_partial`, the running vote count on `ck2`) |
| worst hold slack, BC | +19.5 ps |
| worst setup slack, BC / worst hold slack, WC | +148.1 / +36.5 ps |
| detailed routing DRC violations | 0 |
| slew, capacitance and fanout violations, both corners | 0 |
| derate, `ck2` period, word clock period | 5 %, 500 ps, 2000 ps |
| power at TT, `q` toggling on half the `ck2` cycles, register port still | 3.69 mW |
| CPU time | 1647 s |

![The routed logic on asap7](logic_layout.png)

The first flow run of the revised logic missed setup at WC by up to 900 ps, because the platform maps every adder onto
its full-adder cell, whose sum output takes 80 to 130 ps at 0.63 V. The checker's counts, the sequencer's ones count
and the vote count became chains of them. The flow now lets abc build adders from gates (`ADDER_MAP_FILE` left
empty), and each `ck2` cycle's votes are registered as two pair sums, so the running count is a single add.
Repair aims 20 ps past zero at the slow corner.

The loop's latency counts the clock tree's insertion. In the same run the word clock reaches the `sel` flops 505 ps
(WC) and 256 ps (BC) after the `ck2` port's edge, and the latest `sel` bit leaves the logic 832 ps (WC) and 413 ps
(BC) after it. The last symbol of a `ck2` cycle is sampled 5 UI (625 ps) before the edge that takes it into the logic
(the lane bench's handover budget, which the lane's measured latency matches within 1.5 symbols), and `sel` moves on
the word clock edge three `ck2` cycles after that edge. From the last symbol of a word to a `sel` change at the
interpolator's input therefore takes 625 + 1500 + 832 = 2957 ps at WC (1.48 word clocks) and 2538 ps at BC (1.27),
within 1.5 word clocks, not counting the interpolator's own delay to its next edge.

## Model

The real-number model (`model/lane_model.sv`) decides each symbol at the instants the interpolator's table gives
for the current code, from the CTLE's output, against thresholds that lag their codes with the references' time
constant and trips taken from the trim table plus each slicer's own offset. The pad is the sum of the symbols' pad
pulses, since driver, channel and termination are linear. The CTLE is its own circuit (`model/ctle_model.sv`): the
input device's gate behind the pad switch, both sources and both outputs, with the pad and `vref` as its inputs. Each
node sums the currents and charges of the netlist's resistors and capacitors at the corner and of the devices' tables:
the input pair's DC drain current and terminal charges on a grid of vgs, vds and vsb (10, 12.5 and 50 mV steps), and
the switches' current into the gate node and their charge there on a grid of pad and gate. The outputs carry the
routes and the six slicers' inputs, the mean of their clocks low and high. The nodal equations are integrated by BDF2
at 1 ps with one Newton iteration a step, and the parked input and the `vref` search read the same equations at their
operating point.

The model bench (`bench/benches/model.py`, sign-off bench `model`) measures those tables on the transistor blocks at
its own corner with seed-1 mismatch on every device, drawn by the device's path in the lane (`bench/lib/mismatch.py`),
one deck after another: the CTLE's devices come from one DC deck of those very devices with their draws (5 to 10 CPU
s), then the real `rx_logic` runs on the model in Verilator. Its rows bind at tt. The figures below come from hand runs
of the model bench at tt on this machine, side by side, on commit abe791f (the model of this datasheet, the
interpolator at every code as the sign-off runs it) and on commit 37ed82c (the former model).

| figure | value at tt | former model | limit |
| --- | --- | --- | --- |
| jitter tolerance at 2 MHz (estimate) | 2.60 UIpp (fails at 2.61) | 2.46 UIpp | at least 1.0 UIpp |
| jitter tolerance at 100 MHz (estimate) | 0.346 UIpp (fails at 0.352) | 0.360 UIpp | at least 0.15 UIpp |
| row points held, 1 UIpp at 2 MHz and 0.15 UIpp at 100 MHz | both, on all four seeds | both | |
| training to data | 1085 words | 1341 words | |
| trained codes | interpolator 23, `vref_code` 31, `scale` 7, trims 68, 72, 58, 18, 78, 54 | 55, 31, 7, 68, 72, 58, 18, 79, 54 | |
| largest residual after calibration, at the CTLE output | 5.13 mV | 4.92 mV | |
| loop's peak sampling error at rest, PRBS31, 2000 words | 13.6 ps (code span 5) | 14.5 ps | 6 ps budgeted |
| the same at 1 UIpp, 2 MHz / 0.15 UIpp, 100 MHz | 18.9 / 26.6 ps | 21.0 / 26.5 ps | 13 / 19 ps budgeted |
| long run: PRBS15's 27 boundaries without a usable edge at the steepest slope of 1 UIpp, 2 MHz | 0 errors, 18.1 ps peak error | 14.4 ps | |
| model speed | 10 158 symbols a CPU second, 7.91 million symbols in the bench | 296 045, 8.81 million | |
| CPU | 640 s for the tables, 766 s for the jitter-tolerance search, 841 s for the model in all | 723, 29 and 59 s | twice the former's search (pending `model_cpu`) |

The same bench with the interpolator's table at every fourth code, side by side, gave 2.581 and 0.365 UIpp, 0.021 and
0.019 UIpp from the table of every code, so the model bench keeps every code (its tables took 355 against 640 CPU s).
The logic's bench took 204 CPU s against 41 s on the former model, side by side (`signoff sim` of the rtl bench,
commits 3f04f0a and 37ed82c).

The tolerance is an estimate from the model, and the bench prints what it assumes with it. Random jitter of 1 ps rms
is drawn, seeded, for every sampling instant of the data and edge slicers, so the loop's votes see it, and at 1e-9 it
enters again as the specification's allowance: every symbol is also decided 6 ps before and after its instant, and a
disagreement with the symbol sent is an error. The search ramps the amplitude at eight frequencies from 1 to 200 MHz,
chirps the frequency between them just under the lower ramp result, then narrows at 2 and 100 MHz to 0.01 UI with
trials of ten periods (at least 2500 words) from a freshly trained loop. Every trial runs on four PRBS31 seeds, each
seed also seeding the random jitter, and fails if any seed errs: 34 trials took 82 runs and 5.40 million symbols. The
ramps run to 8 UIpp whatever their first error, and at 200 MHz overlapping pulses then take the pad beyond its swing
and the CTLE off its device tables, which a trial allows only after its first error. The sampling error is measured
from each data clock's own mean phase at rest, so it shows the loop's wander and tracking, not its static offset from
the eye's centre.

The model bench also runs by hand at every corner (`make -j5 model-corners`, summary in `doc/model_corners.md`).
These figures come from that run with the former model, whose CTLE was a level curve behind a sum of pulses (design
session, seed-1 mismatch, tables from the schematic, estimates with 1 ps rms random jitter on every instant and the
Q = 6 allowance). The corners were not run again with the model of this datasheet.

| corner | trained codes: interpolator, `vref_code`, `scale`, trims 0 to 5 | residual / `vref` error (mV) | loop error at rest (ps) | jitter tolerance 2 MHz / 100 MHz (UIpp) | clock spacing error (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 23, 43, 7, 68 72 59 18 79 54 | 4.14 / -0.67 | 17.2 | 2.571 / 0.352 | +4.2 | 1785 |
| ss_hot | 17, 25, 7, 67 68 63 17 73 51 | 3.92 / 0.89 | 24.5 | 0.851 / 0.091 | -29.9 | 1683 |
| ss_cold | 18, 50, 7, 68 66 63 13 76 50 | 4.27 / 0.66 | 12.0 | 2.579 / 0.356 | -17.4 | 1792 |
| ff_hot | did not train: 33, 63, 9, 75 75 58 32 72 56 | 4.51 / 0.27 | | | +8.6 | 1689 |
| ff_cold | 25, 40, 7, 79 79 61 15 80 55 | 4.78 / -0.08 | 17.1 | 1.941 / 0.276 | +9.8 | 1818 |

The specification holds the jitter tolerance at tt alone, where it is met. At ss_hot the interpolator's `ckdb`
sits 29.9 ps early with seed-1 mismatch, the loop centres the two data clocks about their mean (ckd 8.8 ps late and
ckdb 17.5 ps early at rest), and the tolerance falls to 0.851 and 0.091 UIpp, below the figures that the
specification asks at tt. The interpolator's revision 2 answers the duty-cycle error. In the run above ff_hot did not train: the pad's mid level (587.5 mV, 0.799 VDDQ, raised by the channel's 6.65 ohm
of DC resistance) lay at the top of the references' range of 0.70 to 0.80 VDDQ. The range is now 0.72 to 0.82 VDDQ
and acquisition starts at `scale` 4 (Design review, Review of the proposed `vref` range). With them the model bench
at ff_hot trained in 1538 words to 0.02 mV from the pad's mid level and held 2.195 / 0.125 UIpp, and at ss_hot in
1271 words with 0.851 / 0.091 UIpp (design-session runs in a copy with only that change, not the summary above), and
every lane point trains (the lane, above). The duty-cycle error stands on the pending list. A table set took 1566 to
1701 CPU s a corner in that run, 1194 s of it the interpolator's single sweep at tt, and 640 s at tt in the hand run
above.

![Training trace on the model at tt](training_tt.png)

The trace shows calibration, the vref search, acquisition from code 0, the `scale` scan and data.

![Jitter tolerance on the model at tt](jtol_tt.png)

`model/budget.py` prints the vertical, horizontal, loop and energy budgets beside these figures at the end of
each model bench run. The loop's wander at rest (13.6 ps against 6 ps) is the term most over its allowance.

## Channel and sources

The channel is the project's own: a 40 ohm RLGC ladder of six sections with skin and dielectric branches and a
lossless line for the rest of the flight delay (`bench/parts/channel.sp`). `bench/characterise/channel_check.py` gives S21 of
-6.016 dB at 4 GHz and -0.69 dB at DC, and the transient pulse agrees with the inverse FFT of its own S21 within
0.023 % of the peak. The loss plot is `doc/channel_loss.png`.

## Blocks

### CTLE in the lane's loading (sign-off bench `ctle`, seed-1 mismatch)

The bench drives the pad from a 40 ohm source at the far end's middle level, with the termination, the CTLE, the
references and six slicers as in the lane, and takes the AC gain to `outp - outn` from 10 MHz to 60 GHz. DC gain
counts from the far end's source, so it includes the halving by the source and the termination. The row
`ctle_peaking` holds the peaking at tt. A block bench of its own (`bench/characterise/ctle_levels_bench.py`, seed-1
mismatch) holds the pad at each of the far end's three DC levels through the channel's DC path and the termination,
with `vref` at the code nearest the pad's mid level, and gives the two eyes' level spacings at the CTLE output. It is
kept out of the sign-off bench because a circuit fault that moves the pad far from its mid level must still leave
the peaking measured. Every corner at both wire loads is in the margin table (Margins with wire loads doubled),
whose run these figures come from. The spacings miss the 10 % budget at ss_cold and at both fast corners, worst
-46.7 % at ff_hot, where the upper eye's spacing is 129.5 mV against the lower eye's 208.4 mV.

### CTLE and bias (`bench/parts/ctle_ac.sp`, wire 1)

The block bench drives the pad from 40 ohm with no termination, so its pad pole sits lower than in the lane, where
the channel's 40 ohm meets the termination, and its peaking reads about 0.45 dB below the `ctle` bench's figure of
the same CTLE (7.11 dB at tt). Figures from hand runs of the bench at each corner in the design session, degeneration
1100 ohm and 270 fF.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| DC gain (dB) | 3.52 | 2.68 | 2.63 | 3.40 | 4.32 |
| peaking (dB) | 6.67 | 5.70 | 5.47 | 6.48 | 7.95 |
| peak frequency (GHz) | 4.10 | 2.96 | 3.74 | 4.93 | 4.50 |
| output pole (GHz) | 13.0 | 12.5 | 15.1 | 14.9 | 11.5 |
| level spacing, upper / lower eye (mV) | 220.4 / 216.0 | 208.5 / 188.7 | 237.1 / 166.1 | 168.9 / 233.6 | 204.2 / 252.3 |
| spacing mismatch (%) | 2.0 | 10.0 | 35.2 | -32.1 | -21.1 |
| output common mode at the mid level (V) | 0.508 | 0.493 | 0.528 | 0.488 | 0.501 |
| CTLE power (mW) | 0.358 | 0.265 | 0.286 | 0.571 | 0.399 |
| bias power (mW) | 0.035 | 0.033 | 0.033 | 0.037 | 0.037 |

The level spacings miss the 10 % budget at three corners (see the failure notes).

### Threshold generator (`bench/characterise/references_bench.py`, nominal devices)

The `vref` DAC spans 0.72 to 0.82 VDDQ in 64 codes, 0.02 VDDQ above the first design's range, because the
channel's DC resistance lifts the pad's mid level to 0.799 VDDQ at ff_hot. The block bench runs the references with
the CTLE and the routes as in the lane, by operating points only: `vref` at every code, the threshold taps at
`scale` 0, 9 (the default) and 15 at the code nearest the pad's mid level, `zero`, and the references' own supply.
The pad's mid level is found as the model's tables find it, with the far end holding its middle level through the
channel's DC path and the spread termination. Every corner at both wire loads is in the margin table. The `vref`
steps are monotonic at every corner, 0.94 to 1.17 mV, the nearest code lies within 0.51 mV of the pad's mid level,
and the references draw 82 to 175 uW. With `zero` set, vthp - vthn stays below 1.1 uV. The trained thresholds
against their own eyes' centres are read in the lane, on transistors.

### Slicer (`bench/characterise/slicer_bench.py`, nominal devices, lane loads)

The block bench loads `q` with the route and the demux's input gates, as in the lane, and reads the common mode at
the CTLE's output. It finds the trip at 41 trim codes (both sides of every carry of the binary and thermometer
parts, and the ends), the clock-to-q with 10 mV and 0.1 mV in, the aperture as the 10 to 90 % width of the window
swept by a 20 mV step moved across the clock edge, the differential kickback at the CTLE output with the real CTLE,
references and bias driving the slicer's inputs, and the power at 4 GHz with `q` toggling. The 0.1 mV clock-to-q
uses trips searched with the same forced history as its own deck, because a weak decision two cycles earlier moves
the trip by 0.4 to 0.8 mV at ss_hot with wire loads doubled. Every corner at both wire loads is in the margin table,
where the trim's step, reach and monotonicity, the aperture and the kickback's peak miss their budgets at some
corners (pending `slicer_budgets`).

### Interpolator (sign-off bench `pi`, seed-1 mismatch)

The bench runs `wck_rx`, `pi` and `clkbuf` with the lane's own loads (six slicers, whose inputs and thresholds are
held at their lane levels, and the demux) through all 64 codes and back to code 0 in one transient, each code held
two WCK periods, `sel` stepped in the logic's order. It counts every edge of the four slicer clocks. The figures come
from CI's run of commit 02b2e47 (schematic), and the sweep of `make margins` of 2026-12-22 gave the same at wire 1.
The margin table gives both wire loads and each point's CPU.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| codes / monotonic | 64 / yes | 64 / yes | 64 / yes | 64 / yes | 64 / yes |
| largest step (ps) | 6.96 | 6.79 | 6.37 | 8.56 | 9.05 |
| smallest step (ps) | 1.83 | 2.11 | 2.06 | 1.46 | 1.46 |
| duty-cycle error, worst over the codes (ps) | +3.9 | -29.9 | -17.4 | +8.6 | +9.8 |
| data-to-edge error, worst over the codes (ps) | +4.0 | +5.5 | +5.5 | +2.9 | +2.9 |
| missing or extra edges | 0 | 0 | 0 | 0 | 0 |

The largest step misses 6 ps and the duty-cycle error its 2 ps budget at every corner. Both come from the interpolator's units switching as comparators on their own ramps and from `ckdb`
riding the ramp's centring, which the interpolator's revision 2 answers.

### Clock path (`bench/characterise/pi_sweep.py`, all 64 codes and the wrap, no mismatch, wire 1)

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| largest step of ckd and cke (ps) | 4.70 | 4.36 | 6.10 |
| smallest step (ps) | 2.86 | 2.29 | 2.15 |
| monotonic | yes | yes | yes |
| data to edge (ps) | 61.1 to 62.8 | 61.1 to 62.6 | 61.1 to 63.2 |
| duty-cycle error of ckd (ps) | +3.5 | -16.2 | +8.0 |
| quadrature error (ps) | 1.03 | 2.36 | -1.34 |
| clock buffer rise, 10 to 90 % (ps) | 16.2 | 22.0 | 13.0 |
| power wck_rx / pi / clkbuf (mW) | 1.42 / 0.08 / 0.22 | 1.10 / 0.05 / 0.20 | 1.62 / 0.14 / 0.24 |

Every output edge was counted in these sweeps, and none was missing or extra. ss_hot and ff_cold were not run.
The step at ff_hot, the duty-cycle error, the quadrature error and the clock buffer rise at ss_cold miss their
budgets. The sign-off `pi` bench above gives the same sweep with seed-1 mismatch at every corner.

### Demux on the interpolator's own clocks (sign-off bench `demux`, seed-1 mismatch)

The bench runs the lane's clock path (`wck_rx`, `pi`, `clkbuf`), the six slicers and the demux with seed-1 mismatch
through all 64 codes and the wrap in one transient, each code held one `ck2` period and `sel` stepped in the logic's
order, so the demux sees every spacing of `ckd` and `ckdb` that the interpolator gives. Each slicer gets a PRBS7 of
its own, 200 mV either side of its own threshold, changing half a WCK period after its own clock's edge, which a short
deck at code 0 finds. `ck2` drives the kit's BUFx4 (the logic's clock buffer) and each `q` an INVx1, beside their
routes. A `ck2` period more than 12.5 ps off 500 ps counts as a lost cycle, since a code step moves it by less than
10 ps. Every flop's setup and hold slack is taken as in the slicer-and-demux bench below, less 25 ps. The figures come
from `signoff sim signoff/pomtra.toml demux` at every corner and both wire loads on commit 2163240 (schematic), with
more simulations than cores.

| corner | wire | `ck2` periods / lost | `ck2` period (ps) | `ckdb` after `ckd` (ps) | worst setup slack (ps) | worst hold slack (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | 63 / 0 | 502.7 to 505.3 | 121.2 to 133.6 | 54.7 (odd_edge_out2) | 21.6 (divider) | 881 |
| tt | 2 | 63 / 0 | 502.3 to 505.5 | 120.9 to 132.7 | 55.8 (odd_edge_out2) | 44.0 (divider) | 876 |
| ss_hot | 1 | 63 / 0 | 501.9 to 505.2 | 95.3 to 108.0 | 38.0 (even_lo_rank1) | 34.5 (odd_lo_early) | 842 |
| ss_hot | 2 | 62 / 0 | 501.5 to 505.0 | 92.3 to 104.0 | 20.1 (even_lo_rank1) | 10.8 (odd_lo_early) | 799 |
| ss_cold | 1 | 63 / 0 | 502.7 to 505.4 | 107.6 to 120.7 | 52.1 (even_lo_rank1) | 36.6 (divider) | 865 |
| ss_cold | 2 | 62 / 0 | 502.3 to 505.5 | 105.8 to 118.2 | 36.1 (even_lo_rank1) | 29.5 (odd_lo_early) | 828 |
| ff_hot | 1 | 63 / 0 | 501.8 to 506.7 | 126.1 to 139.3 | 50.0 (odd_edge_early) | 13.1 (divider) | 880 |
| ff_hot | 2 | 63 / 0 | 501.7 to 506.6 | 125.8 to 138.2 | 51.0 (odd_edge_out2) | 28.7 (divider) | 867 |
| ff_cold | 1 | 63 / 0 | 501.6 to 507.4 | 128.3 to 141.4 | 46.6 (odd_edge_early) | 9.8 (divider) | 906 |
| ff_cold | 2 | 63 / 0 | 501.8 to 507.0 | 128.4 to 140.0 | 47.3 (odd_edge_out2) | 24.3 (divider) | 879 |

`ck2` divides by exactly two at every code, corner and wire load, and every flop keeps its 25 ps of setup and hold on
the interpolator's own clocks. The divider reads `ckd` alone, so the spacing of the data clocks, 92.3 to 141.4 ps
against the 125 ps of an ideal interpolator, moves only the flops whose data or clock follow `ckdb`. The least setup slack is
the even data's rank 1 at ss_hot with wire loads doubled, which takes a slicer that decides on `ckd` on the next
`ckdb`, and the least hold slack is the divider's own loop at ff_cold (9.8 ps) and the odd data's first bit at ss_hot
(10.8 ps). Without mismatch at ss_hot with wire loads doubled (a hand run of `bench/benches/demux.py --nominal` on the same
commit) the bench gives 62 periods of `ck2` with none lost, `ckdb` 94.9 to 106.0 ps after `ckd`, and 23.5 ps of setup
slack (even_lo_rank1) and 14.0 ps of hold slack (even_edge_early), in 565 CPU s.

### Slicers and demux (`bench/characterise/demux_bench.py`, seed-1 mismatch)

The bench runs six transistor slicers and the demux with seed-1 mismatch under the lane's own instance names, each
of the ten clock nets driven through 50 ohm with 20 ps edges, the slicers' outputs and the supplies loaded as in the
lane. It first searches each edge slicer's trip after a forced 0 and after a forced 1 in the same circuit, then feeds
each edge slicer 0.1 mV inputs on the trip for the decision before, always after a forcing cycle, so that such a
slicer resolves late and at random as it would in the lane. The data levels sit at least 25 mV from each data
slicer's own trip. The demux is judged by every flop's setup and hold slack, with 25 ps taken off, and by its
outputs against the slicers' own decisions read from `q` at their next sampling, bit for bit, at the latency found.
`doc/demux_bench.md` holds the record of every point on commit 2163240, whose worst setup slack is 51.9 ps (ss_hot,
wire 2) and worst hold slack 10.8 ps (ff_cold, wire 1, the divider). Every flop holds its 25 ps at every corner and
both wire loads, no output bit differs from its slicer's decision, and `q` is valid 169.9 ps (ss_hot, wire 2) or more
before the rising `ck2` and 273.0 ps (ff_cold, wire 1) or more after it, against the 150 ps that the demux's budget
asks on each side of that edge. The margin table's demux rows come from the sweep before the divider's change.

## Offsets before and after trim

The sign-off bench `offset` draws seed-1 to seed-8 mismatch on the lane's six slicers, each under its own instance
path and loaded on `q` and `qb` as in the lane, and measures on transistors where each decision changes with the
threshold inputs shorted, as during calibration (the offset at trim code 64). The real `offset_cal` then chooses
every slicer's code on a model of that slicer, the trim's nominal shape at the corner moved through the slicer's own
trip at code 64 (`tb/offset_bench.sv`), and the bench measures the trip again on transistors at that code. Each
search brackets its trip within 0.5 mV. The figures come from the sweep of `make margins` of 2026-12-22 at wire 1
(commit 7675b35, schematic, 48 slicers a corner), and the margin table gives them with wire loads doubled too; the
trim's steps and reach come from one slicer without mismatch at 24 measured codes.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| worst offset before trim (mV) | 106.7 | 114.4 | 119.5 | 112.2 | 108.1 |
| sigma before trim (mV) | 36.9 | 38.6 | 39.7 | 38.7 | 37.9 |
| worst residual after trim (mV) | 40.2 | 42.3 | 42.0 | 28.1 | 50.0 |
| slicers beyond the trim's reach (`cal_fail`) | 2 | 2 | 3 | 1 | 7 |
| trim step, smallest to largest (mV a code) | 0.21 to 3.73 | 0.58 to 7.97 | 0.87 to 8.74 | -1.70 to 2.31 | -0.12 to 4.37 |
| trim reach below / above code 64 (mV) | -69.4 / +76.2 | -73.7 / +77.5 | -75.5 / +78.6 | -85.5 / +98.5 | -57.6 / +64.9 |
| worst miss of the model's predicted trip (mV) | +9.5 | -11.8 | -13.0 | -6.9 | -5.9 |
| CPU (s) | 408 | 408 | 405 | 382 | 390 |

The residual misses 8 mV at every corner, on two counts. A sigma of 37 to 40 mV puts the largest of 48 draws
beyond the trim's reach, and calibration flags those slicers. And calibration runs on the nominal trim shape, while
each mismatched slicer's own trim DAC differs from it by up to 13 mV at the chosen code, so a slicer that calibration
did not flag can be left about as far off (9.3 mV at tt in the design session's run of this bench). The slicer's revision 2 trims through its threshold pair with a step that
follows the pair's gain, which answers both. The trim falls with the code at the carry from 31 to 32 at both fast
corners, and the smallest and largest steps are a code's mean between measured codes.

## Margins with wire loads doubled

No analog block is drawn on ASAP7, so doubled wire loads (`wire = 2`) stand in for the layout: every local net
carries twice its estimated 0.15 fF and every route twice its 0.2 fF/um. `make margins` runs the trained lane, the
interpolator, offset and CTLE benches through `signoff sim`, and the slicer, slicer-and-demux, references and CTLE
level block benches by hand, at every corner and both wire loads, each point in its own folder under `build/margins` with one
ngspice process, side by side on the machine's cores (about 30 000 CPU s in all). It then writes the table below,
the slicer-and-demux record (`doc/demux_bench.md`) and the margin scan (`doc/margin_scan.png`). A point that fails
is kept in the table as failed. The sweep of 2026-12-22 ran the same 80 points through `make margin-points` in five
parts, each from a worktree of the commit named in its bench's heading, into one folder and at most eight
simulations at a time, and the table, the record and the scan were then written by the commands that
`make margins` runs. The references' and the CTLE's DC figures do not depend on the wire loads, and the table shows
them at both only to make that plain.

With wire loads doubled the lane still makes no symbol error at any corner, and its eyes barely move: the smaller
eye's height changes by +0.2 to +0.8 mV, its width by at most one sample step (0.008 UI), and the smaller opening
at the loop's own phase by -1.8 to +7.3 mV. The energy rises by 0.013 to 0.017 pJ/bit, most of it in the clock
buffers and the demux. The blocks move more. The slicer's trim loses monotonicity at tt, its largest step grows to
6.8 to 15.1 mV and its reach falls below +-60 mV at four corners, and its aperture grows by 0.6 to 1.2 ps, while its
differential kickback at the CTLE output falls by 0.8 to 1.8 mV. On the demux of commit 2163240 (`doc/demux_bench.md`) the
slicer-and-demux bench's worst hold slack moves by +1.1 to +21.6 ps with the doubled loads and `q` settles 10 to 25 ps
later against the rising `ck2`, while on the interpolator's own clocks (the `demux` bench above) the least setup slack
falls from 38.0 to 20.1 ps at ss_hot, where `ckdb` comes 3 ps earlier. The offset bench's residual after trim grows by 3 to 14 mV. Every miss stands on the pending list with its
figure. At ss_hot the two data clocks settle about 26 ps apart (the interpolator's duty-cycle error), and the
model's own loop puts `ckdb` 5.7 ps (wire 1) and 7.2 ps (wire 2) earlier than the transistors' loop does, where its curve is steeper, so the
model's opening at its loop's phase falls by 15.3 mV with wire loads doubled while the transistors' rises by 2.3 mV.

![Smaller eye opening against data sampling phase at ff_hot, transistors and model, both wire loads](margin_scan.png)

The margin scan shows the smaller opening against the data sampling phase at ff_hot, where the opening at the loop's
phase is smallest (82.4 mV at wire 1 on transistors, read at each clock's mean phase), with the loop's settled phase
of each data clock marked. The model's best opening agrees with the transistors' within 0.4 mV (98.5 against
98.9 mV at wire 1), and its loop settles 4 to 7 ps later than theirs at both wire loads (the scan's printed
figures for that pair of folders).

<!-- margin table: written by bench/margins.py from a run of make margins; edit the generator, not this -->

Every figure below comes from the sweep of `make margins` of 2026-12-22 on commits 6dd3706, 7675b35, ac3719c, d8920ba (each bench's commit is named in its heading), on the schematic with estimated wire loads. Each cell gives the figure at `wire = 1` and at `wire = 2`, with the change in brackets. A figure in bold misses its budget, and `failed` marks a point whose bench gave no figure.

| margin | unit | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| *the trained lane bench (`lane`), transistors with seed-1 mismatch on codes trained on the model, commit 7675b35* | | |  |  |  |  |  |
| symbol errors |  | ≤ 0 | 0 / 0 (0) | 0 / 0 (0) | 0 / 0 (0) | 0 / 0 (0) | 0 / 0 (0) |
| symbols checked |  | ≥ 86 | 108 / 104 (-4) | 108 / 104 (-4) | 108 / 108 (0) | 108 / 104 (-4) | 108 / 104 (-4) |
| smaller eye height | mV | ≥ 30 | 182.5 / 182.8 (+0.2) | 160.0 / 160.7 (+0.7) | 143.4 / 143.6 (+0.2) | 98.9 / 99.2 (+0.3) | 159.8 / 160.5 (+0.8) |
| eye width | UI | ≥ 0.3 | 0.776 / 0.768 (-0.008) | 0.712 / 0.704 (-0.008) | 0.760 / 0.760 (0) | 0.800 / 0.800 (0) | 0.784 / 0.776 (-0.008) |
| smaller opening at the loop's phase | mV |  | 151.9 / 150.2 (-1.8) | 151.7 / 153.9 (+2.3) | 129.6 / 131.0 (+1.4) | 86.2 / 87.9 (+1.8) | 114.6 / 121.9 (+7.3) |
| loop phase from the eye's middle | ps |  | -2.7 / -5.2 (-2.4) | -16.8 / -18.5 (-1.7) | 7.7 / -12.8 (-20.5) | -5.0 / -6.0 (-1.0) | -6.6 / -6.2 (+0.4) |
| model: smaller opening at its loop's phase | mV |  | 148.1 / 149.5 (+1.5) | 140.9 / 125.6 (-15.3) | 129.1 / 130.1 (+1.0) | 87.2 / 88.2 (+1.0) | 112.8 / 115.1 (+2.3) |
| model: loop phase from its eye's middle | ps |  | 2.8 / 3.1 (+0.3) | -23.0 / -25.7 (-2.7) | -10.7 / -6.8 (+3.8) | 7.3 / 7.2 (-0.1) | 4.6 / 5.2 (+0.6) |
| slicer 0 (even upper) threshold minus its eye centre | mV | within ±3 | **-11.6** / **-20.8** (-9.2) | **-22.6** / **-24.9** (-2.3) | **-11.2** / **-13.4** (-2.1) | **19.0** / **10.3** (-8.7) | **-5.9** / **-13.9** (-8.1) |
| slicer 1 (even lower) threshold minus its eye centre | mV | within ±3 | **26.9** / **20.0** (-6.9) | **24.3** / **22.5** (-1.8) | **12.3** / **14.1** (+1.8) | **12.7** / **10.1** (-2.6) | **27.6** / **25.0** (-2.6) |
| slicer 2 (odd upper) threshold minus its eye centre | mV | within ±3 | **-30.1** / **-30.8** (-0.7) | **-41.7** / **-42.2** (-0.5) | **-23.9** / **-21.7** (+2.1) | **4.9** / 2.4 (-2.5) | **-28.7** / **-27.5** (+1.3) |
| slicer 3 (odd lower) threshold minus its eye centre | mV | within ±3 | **13.1** / 2.0 (-11.1) | **13.0** / **10.1** (-2.8) | **-4.4** / -1.0 (+3.4) | 1.6 / 1.8 (+0.2) | **15.6** / **16.9** (+1.2) |
| vref minus the pad's mid level | mV | within ±2 | 0.27 / -0.84 (-1.11) | 0.79 / 1.84 (+1.05) | 0.58 / 0.58 (0) | 0.03 / 0.03 (0) | -0.30 / -0.30 (0) |
| model's eye height error | % | within ±20 | -0.5 / -0.3 (+0.2) | 0.8 / 0.7 (-0.1) | 0.2 / 0.2 (0) | -0.3 / -0.1 (+0.2) | -0.8 / -0.5 (+0.2) |
| energy, lane | pJ/bit | ≤ 1 | 0.195 / 0.208 (+0.013) | 0.142 / 0.156 (+0.014) | 0.156 / 0.171 (+0.015) | 0.248 / 0.264 (+0.016) | 0.228 / 0.244 (+0.017) |
| energy, CTLE | pJ/bit | ≤ 0.125 | 0.032 / 0.032 (0) | 0.023 / 0.023 (0) | 0.029 / 0.029 (0) | 0.052 / 0.052 (0) | 0.034 / 0.034 (0) |
| energy, references and bias | pJ/bit | ≤ 0.033 | 0.009 / 0.009 (0) | 0.007 / 0.007 (0) | 0.008 / 0.008 (0) | 0.015 / 0.015 (0) | 0.010 / 0.010 (0) |
| energy, six slicers | pJ/bit | ≤ 0.033 | 0.007 / 0.010 (+0.003) | 0.007 / 0.009 (+0.002) | 0.006 / 0.009 (+0.003) | 0.009 / 0.012 (+0.003) | 0.009 / 0.011 (+0.003) |
| energy, wck_rx | pJ/bit | ≤ 0.125 | 0.118 / 0.119 (+0.001) | 0.083 / 0.083 (0) | 0.091 / 0.092 (0) | **0.134** / **0.138** (+0.003) | **0.138** / **0.142** (+0.004) |
| energy, interpolator | pJ/bit | ≤ 0.167 | 0.008 / 0.006 (-0.002) | 0.004 / 0.006 (+0.002) | 0.003 / 0.005 (+0.002) | 0.015 / 0.015 (0) | 0.015 / 0.015 (0) |
| energy, clock buffers | pJ/bit | ≤ 0.125 | 0.013 / 0.020 (+0.007) | 0.012 / 0.019 (+0.007) | 0.012 / 0.018 (+0.007) | 0.016 / 0.022 (+0.006) | 0.015 / 0.022 (+0.007) |
| energy, demux | pJ/bit | ≤ 0.05 | 0.006 / 0.010 (+0.004) | 0.006 / 0.009 (+0.004) | 0.006 / 0.009 (+0.004) | 0.007 / 0.011 (+0.004) | 0.007 / 0.011 (+0.004) |
| CPU | s |  | 753 / 752 (-2) | 743 / 724 (-20) | 711 / 716 (+4) | 784 / 753 (-31) | 773 / 757 (-16) |
| *the offset bench (`offset`), 48 slicers a corner with seeds 1 to 8, commit 7675b35* | | |  |  |  |  |  |
| worst offset before trim | mV |  | 106.7 / 106.7 (0) | 114.4 / 113.4 (-1.0) | 119.5 / 114.1 (-5.4) | 112.2 / 108.6 (-3.6) | 108.1 / 100.3 (-7.8) |
| offset sigma before trim | mV |  | 36.9 / 34.6 (-2.3) | 38.6 / 35.6 (-3.1) | 39.7 / 36.0 (-3.7) | 38.7 / 35.2 (-3.5) | 37.9 / 33.2 (-4.8) |
| worst residual after trim | mV | ≤ 8 | **40.2** / **49.5** (+9.4) | **42.3** / **56.3** (+14.0) | **42.0** / **53.6** (+11.6) | **28.1** / **34.4** (+6.3) | **50.0** / **53.4** (+3.4) |
| slicers beyond the trim's reach |  | ≤ 0 | **2** / **7** (+5) | **2** / **8** (+6) | **3** / **8** (+5) | **1** / **2** (+1) | **7** / **8** (+1) |
| CPU | s |  | 408 / 381 (-27) | 408 / 418 (+10) | 405 / 416 (+11) | 382 / 380 (-2) | 390 / 414 (+25) |
| *the interpolator bench (`pi`), seed-1 mismatch, commit 7675b35* | | |  |  |  |  |  |
| largest step | ps | ≤ 6 | **6.96** / **6.80** (-0.17) | **6.79** / failed | **6.37** / **6.42** (+0.05) | **8.56** / **8.37** (-0.19) | **9.05** / **8.53** (-0.52) |
| duty-cycle error | ps | within ±2 | **3.9** / **-4.3** (-8.2) | **-29.9** / failed | **-17.4** / **-19.2** (-1.8) | **8.6** / **8.0** (-0.6) | **9.8** / **9.8** (0) |
| data-to-edge error | ps | within ±4 | 4.0 / **4.1** (+0.1) | **5.5** / failed | **5.5** / **6.3** (+0.8) | 2.9 / 3.5 (+0.6) | 2.9 / 3.4 (+0.5) |
| missing or extra edges |  | ≤ 0 | 0 / 0 (0) | 0 / failed | 0 / 0 (0) | 0 / 0 (0) | 0 / 0 (0) |
| CPU | s |  | 556 / 511 (-45) | 573 / failed | 584 / 569 (-16) | 587 / 560 (-27) | 593 / 596 (+3) |
| *the CTLE bench (`ctle`), seed-1 mismatch, in the lane's loading, commit 7675b35* | | |  |  |  |  |  |
| peaking | dB | 6.5 to 7.5 at tt | 7.11 / 6.93 (-0.18) | 6.02 / 5.87 (-0.15) | 5.96 / 5.81 (-0.15) | 6.87 / 6.71 (-0.17) | 8.47 / 8.25 (-0.22) |
| peak frequency | GHz |  | 4.50 / 4.29 (-0.20) | 3.25 / 3.10 (-0.15) | 4.10 / 3.91 (-0.19) | 5.67 / 5.41 (-0.26) | 5.16 / 4.93 (-0.23) |
| DC gain from the far end's source | dB |  | -2.48 / -2.48 (0) | -2.86 / -2.86 (0) | -3.94 / -3.94 (0) | -3.38 / -3.38 (0) | -1.16 / -1.16 (0) |
| CPU | s |  | 2 / 3 (+1) | 2 / 2 (0) | 3 / 2 (-1) | 1 / 2 (+1) | 2 / 2 (-1) |
| *the CTLE's level spacings at DC, seed-1 mismatch, the pad at the far end's three levels through the channel, vref at the code nearest the pad's mid level, commit ac3719c* | | |  |  |  |  |  |
| upper eye's level spacing | mV |  | 199.5 / 199.5 (0) | 204.0 / 204.0 (0) | 201.7 / 201.7 (0) | 129.5 / 129.5 (0) | 197.3 / 197.3 (0) |
| lower eye's level spacing | mV |  | 213.8 / 213.8 (0) | 191.1 / 191.1 (0) | 173.6 / 173.6 (0) | 208.4 / 208.4 (0) | 254.0 / 254.0 (0) |
| level spacing mismatch | % | within ±10 | -6.9 / -6.9 (0) | 6.5 / 6.5 (0) | **15.0** / **15.0** (0) | **-46.7** / **-46.7** (0) | **-25.1** / **-25.1** (0) |
| CPU | s |  | 1 / 1 (0) | 2 / 2 (0) | 2 / 1 (0) | 1 / 1 (0) | 2 / 1 (0) |
| *the slicer's block bench, nominal devices, lane loads, input at the CTLE output's common mode, commit 6dd3706* | | |  |  |  |  |  |
| trim reach below code 64 | mV | ≤ -60 | -69.5 / **-58.2** (+11.3) | -73.8 / **-58.6** (+15.2) | -75.6 / -62.0 (+13.5) | -85.8 / -75.4 (+10.4) | **-57.6** / **-48.5** (+9.1) |
| trim reach above code 64 | mV | ≥ 60 | 76.3 / **59.0** (-17.3) | 77.7 / **57.2** (-20.5) | 78.7 / **58.6** (-20.1) | 98.7 / 80.7 (-18.0) | 65.0 / **51.0** (-14.0) |
| trim step, mean | mV |  | 1.15 / 0.92 (-0.23) | 1.19 / 0.91 (-0.28) | 1.22 / 0.95 (-0.26) | 1.45 / 1.23 (-0.22) | 0.97 / 0.78 (-0.18) |
| trim step, largest | mV | ≤ 2 | **3.71** / **10.92** (+7.21) | **8.00** / **15.09** (+7.09) | **8.94** / **14.53** (+5.59) | **4.14** / **8.69** (+4.55) | **4.41** / **6.79** (+2.38) |
| trim monotonic |  | ≥ 1 | 1 / **0** (-1) | **0** / **0** (0) | **0** / **0** (0) | **0** / **0** (0) | **0** / **0** (0) |
| trip's move with the previous decision | mV |  | 1.15 / 1.29 (+0.14) | 3.18 / 3.15 (-0.03) | 0.73 / 0.87 (+0.14) | 3.18 / 3.26 (+0.07) | 0.42 / 0.79 (+0.37) |
| clock-to-q, 10 mV in | ps | ≤ 45 at ss_hot, ss_cold | 25.2 / 32.5 (+7.3) | 34.3 / 45.0 (+10.7) | 33.2 / 43.1 (+9.9) | 20.9 / 26.4 (+5.5) | 19.6 / 24.2 (+4.7) |
| clock-to-q, 0.1 mV in | ps |  | 36.2 / 45.6 (+9.4) | 52.1 / 63.8 (+11.7) | 49.7 / 63.3 (+13.5) | 32.2 / 38.8 (+6.5) | 28.2 / 33.4 (+5.2) |
| aperture, 10 to 90 % | ps | ≤ 4 | 3.75 / **4.79** (+1.04) | **5.24** / **6.39** (+1.15) | **4.40** / **5.58** (+1.18) | 3.57 / **4.37** (+0.80) | 3.09 / 3.71 (+0.62) |
| kickback, differential peak at the CTLE output | mV | ≤ 3 | **3.40** / 2.17 (-1.23) | 2.48 / 1.55 (-0.92) | 2.28 / 1.45 (-0.83) | **3.35** / 2.29 (-1.06) | **5.14** / **3.36** (-1.78) |
| kickback left at the lane's sampling instants | mV |  | 0.23 / 0.29 (+0.06) | 0.31 / 0.33 (+0.02) | 0.19 / 0.23 (+0.04) | 0.62 / 0.28 (-0.34) | 0.43 / 0.32 (-0.11) |
| power at 4 GHz | uW | ≤ 60 | 17.5 / 24.2 (+6.7) | 16.0 / 22.1 (+6.1) | 15.1 / 21.7 (+6.6) | 22.3 / 29.0 (+6.7) | 20.2 / 26.7 (+6.5) |
| CPU | s |  | 414 / 452 (+39) | 434 / 460 (+26) | 416 / 462 (+46) | 422 / 438 (+17) | 448 / 456 (+8) |
| *the slicer-and-demux block bench, transistor slicers and demux with seed-1 mismatch, edge inputs of 0.1 mV on each edge slicer's own trip, commit d8920ba* | | |  |  |  |  |  |
| worst setup slack beyond 25 ps | ps | ≥ 0 | 59.1 / 48.6 (-10.5) | 50.0 / 27.5 (-22.6) | 53.1 / 32.1 (-21.0) | 55.4 / 59.0 (+3.6) | 53.8 / 61.0 (+7.1) |
| worst hold slack beyond 25 ps | ps | ≥ 0 | 58.3 / 39.0 (-19.3) | 42.7 / 14.6 (-28.1) | 45.8 / 18.2 (-27.6) | 61.2 / 52.3 (-8.8) | 59.4 / 55.2 (-4.2) |
| q valid before the rising ck2 | ps | ≥ 150 | 188.6 / 155.7 (-32.9) | 163.5 / **111.6** (-51.9) | 168.7 / **120.4** (-48.3) | 200.9 / 177.9 (-23.0) | 204.0 / 182.5 (-21.6) |
| q valid after the rising ck2 | ps | ≥ 150 | 299.5 / 328.0 (+28.5) | 318.9 / 359.7 (+40.9) | 316.0 / 356.0 (+40.1) | 289.0 / 309.8 (+20.8) | 286.7 / 306.6 (+19.9) |
| bits against the slicers' own decisions, wrong |  | ≤ 0 | 0 / 0 (0) | 0 / 0 (0) | 0 / 0 (0) | 0 / 0 (0) | 0 / 0 (0) |
| bits compared |  |  | 264 / 264 (0) | 264 / 252 (-12) | 264 / 252 (-12) | 264 / 264 (0) | 264 / 264 (0) |
| edge slicer's clock-to-q at 0.1 mV, longest | ps |  | 37.8 / 45.7 (+7.9) | 53.0 / 78.7 (+25.7) | 49.8 / 64.8 (+15.0) | 32.8 / 37.3 (+4.5) | 28.5 / 34.7 (+6.2) |
| power | uW | ≤ 600 | 73 / 117 (+43) | 69 / 114 (+45) | 66 / 108 (+42) | 87 / 131 (+44) | 82 / 125 (+42) |
| CPU | s |  | 195 / 196 (+1) | 211 / 212 (+1) | 195 / 198 (+3) | 206 / 207 (+1) | 185 / 187 (+2) |
| *the references' block bench, nominal devices, at the code nearest the pad's mid level, commit 7675b35* | | |  |  |  |  |  |
| vref at code 0 | % VDDQ |  | 72.09 / 72.09 (0) | 72.10 / 72.10 (0) | 72.12 / 72.12 (0) | 72.09 / 72.09 (0) | 72.06 / 72.06 (0) |
| vref at code 63 | % VDDQ |  | 81.97 / 81.97 (0) | 81.96 / 81.96 (0) | 81.95 / 81.95 (0) | 81.97 / 81.97 (0) | 81.98 / 81.98 (0) |
| vref step, smallest | mV |  | 1.025 / 1.025 (0) | 0.956 / 0.956 (0) | 0.941 / 0.941 (0) | 1.072 / 1.072 (0) | 1.105 / 1.105 (0) |
| vref step, largest | mV |  | 1.111 / 1.111 (0) | 1.056 / 1.056 (0) | 1.056 / 1.056 (0) | 1.167 / 1.167 (0) | 1.167 / 1.167 (0) |
| vref monotonic |  | ≥ 1 | 1 / 1 (0) | 1 / 1 (0) | 1 / 1 (0) | 1 / 1 (0) | 1 / 1 (0) |
| vref minus the pad's mid level, nearest code | mV | within ±2 | 0.22 / 0.22 (0) | -0.29 / -0.29 (0) | -0.51 / -0.51 (0) | -0.02 / -0.02 (0) | -0.37 / -0.37 (0) |
| vthp - vthn at scale 0 | mV |  | 71.6 / 71.6 (0) | 61.8 / 61.8 (0) | 63.4 / 63.4 (0) | 72.7 / 72.7 (0) | 80.8 / 80.8 (0) |
| vthp - vthn at the default scale | mV |  | 120.7 / 120.7 (0) | 104.1 / 104.1 (0) | 106.6 / 106.6 (0) | 120.7 / 120.7 (0) | 136.4 / 136.4 (0) |
| vthp - vthn at scale 15 | mV |  | 152.9 / 152.9 (0) | 131.9 / 131.9 (0) | 135.1 / 135.1 (0) | 150.3 / 150.3 (0) | 172.7 / 172.7 (0) |
| vthp - vthn with zero set | mV |  | 0.0000 / 0.0000 (0) | 0.0005 / 0.0005 (0) | 0.0000 / 0.0000 (0) | 0.0011 / 0.0011 (0) | 0.0000 / 0.0000 (0) |
| power | uW | ≤ 300 | 112 / 112 (0) | 82 / 82 (0) | 101 / 101 (0) | 175 / 175 (0) | 117 / 117 (0) |
| CPU | s |  | 6 / 4 (-2) | 4 / 4 (0) | 5 / 5 (0) | 4 / 4 (-1) | 5 / 5 (0) |

Points that gave no complete set of figures:

- pi at ss_hot, wire 2: the bench stopped before its last figure: measure.py pi: code 6: neither ckd_s0 nor ckdb_s0 has two settled edges to compare

<!-- end of margin table -->
