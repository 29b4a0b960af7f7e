# Pomtra

Pomtra is a PAM3 read-data receiver slice for a memory controller's DRAM interface: one pin at 8 GBd, 12 Gb/s
with three bits in two symbols, on the ASAP7 predictive FinFET kit at 0.7 V, 0 to 100 °C. The controller forwards
its own 4 GHz WCK, so the lane only has to find and track the phase of the returning data. A bang-bang loop in
logic does that, moving a 64-code phase interpolator by at most one code every 16 symbols on the 500 MHz word
clock. The analog blocks are hand-written SPICE on ASAP7 devices, the logic is synthesisable SystemVerilog, and
the lane is simulated whole in ngspice with the logic live through `d_cosim`.

```
 DRAM side (bench)                 Pomtra lane (transistors)                                      logic (SystemVerilog)
 POD driver --RLGC channel--> pad --> ctle ==> 4 data slicers (upper/lower x even/odd) ==> demux ==> deser (2 GHz) --> phase_loop,
   40 ohm, 3 levels        40R, 200f  ^ vs vref  ==> 2 edge slicers (zero, even/odd)    (2 ranks)  votes, words       prbs_check (500 MHz)
                                      |                   ^ vthp/vthn  ^ 4 clock phases  ^ 4 phases                        |
                            references (vref DAC, threshold taps, replica)                                                 |
 WCK 4 phases (bench) --100R--> wck_rx --> pi (data and edge cores) --> clkbuf --> slicers, demux                           |
                                            ^ sel[31:0], registered, one wire a step <-------------------------------------'
```

## Results

Each figure names the run that made it and comes from the schematic (pre-layout, ngspice) unless it says
otherwise. The logic's figures come from its closed-loop bench around the real-number model, whose tables were
measured on the transistor blocks at tt. The datasheet (`doc/datasheet.md`) has the block figures at every corner
that was run.

| figure | value | limit | from | run |
| --- | --- | --- | --- | --- |
| symbol errors through the channel, tt | 0 of 108 compared (128 simulated, 192 bits) | 0 of at least 86 | schematic with the logic live, trained codes, seed-1 mismatch, the logic's input stage on `ck2` and `q` | `signoff sim` of the lane at all eight points, commit 2163240 |
| the same at every corner with wire loads doubled | 0 of 104 to 108 at each of the five corners | 0 of at least 86 | same | same run |
| the logic checker's count beside it, tt | 0 of 48 | must agree | RTL in `d_cosim` | same run |
| smaller eye height at the CTLE output, ss_hot / ss_cold | 161.9 / 143.5 mV | at least 30 mV | schematic, seed-1 mismatch | same run |
| narrower eye width at the CTLE output, ss_hot / ss_cold | 0.720 / 0.760 UI | at least 0.3 UI | schematic, seed-1 mismatch | same run |
| energy per bit, tt | 0.195 pJ/bit | at most 1.0 pJ/bit | schematic, each block on its own source | same run |
| model's eye against the transistors', wire loads doubled | -0.62 to +0.20 % at the five corners | within 20 % | model on its own tables against the schematic | same run |
| model's eye centres against the transistors', every point | upper +0.21 to +1.33 mV, lower -0.37 to +0.37 mV | within 1 mV | model against the schematic at each data clock's own instants | same run |
| model's eye heights, outer level edges and outer crossing, every point | within 2.3 mV, 2.2 mV and 0.19 ps | 5 mV, 10 mV, 1 ps | same | same run |
| trained `vref` on transistors against the pad's mid level, and its drift, every point | -0.84 to +1.84 mV, drift -0.02 to -0.07 mV | within 2 mV, 0.1 mV | schematic, trained codes, seed-1 mismatch | same run |
| upper / lower threshold against its own eye's centre, tt | -30.1 / +26.9 mV (worst slicer) | within 3 mV | schematic, trained codes, seed-1 mismatch | same run |
| `ck2` and the demux on the interpolator's own clocks, every code, corner and wire load | no lost cycle (62 or 63 periods a point); worst setup / hold slack beyond 25 ps 20.1 (ss_hot, wire 2) / 9.8 ps (ff_cold) | none lost, at least 0 ps | schematic, seed-1 mismatch, the logic's input stage on `ck2` and `q` | `signoff sim` of the demux bench at all ten points, commit 2163240 |
| CTLE peaking, tt, in the lane's loading | 7.11 dB at 4.50 GHz | 6.5 to 7.5 dB | schematic, seed-1 mismatch | CI's `signoff run`, commit ed822f2 |
| jitter tolerance at 2 MHz / 100 MHz, tt | 2.60 / 0.346 UIpp | at least 1.0 / 0.15 UIpp | model estimate: 1 ps rms random jitter on every sampling instant and a Q = 6 allowance, four PRBS31 seeds a trial, tables from the schematic with seed-1 mismatch | hand run of the model bench at tt, commit abe791f |
| worst residual slicer offset after trim, 48 slicers a corner | 28.0 (ff_hot) to 50.1 mV (ff_cold); 106.7 to 119.5 mV before trim | at most 8 mV, every corner | schematic, seeds 1 to 8, codes from the real calibration logic | CI's `signoff run`, commit ed822f2 |
| interpolator monotonic, codes, largest step | yes at every corner, 64, 6.37 (ss_cold) to 9.05 ps (ff_cold) | yes, 64, at most 6 ps | schematic, seed-1 mismatch | same run |
| CPU for one lane point, tables and training included | 834 to 886 s | budget 1200 s, aim 600 s | this machine, up to 30 simulations at a time on its 8 cores | `signoff sim` of the lane at all eight points, commit 2163240 |
| the logic's bench: failed checks / runs | 0 of 16 879 / 17 | 0 / at least 8 | RTL around the model, tt tables | `signoff sim` of the rtl bench on the tables of commit 2163240 (`make model-tables`) |
| unknown output bits after reset with `ck2` stopped | 0 of 3528 | 0 | RTL in Icarus | same run |
| the logic through the stock flow: worst setup slack at WC / hold slack at BC, 5 % derate | +52.5 / +19.5 ps, 0 DRC, slew, capacitance or fanout violations, `ck2` at 500 ps and the word clock at 2000 ps | at least 0 ps, no violation, at most 500 and 2000 ps | routed layout of the logic on asap7, the flow's own extraction | `signoff sim` of the flow bench on one core, commit 0e3b689 |
| the logic's power at TT, beside the lane's energy | 3.69 mW (about 0.31 pJ/bit) | reported, not in the energy row | same | same run |
| loop latency, last symbol of a word to `sel` at the interpolator, with the clock tree's insertion | 2957 ps at WC, 2538 ps at BC | at most 1.5 word clocks (3000 ps) | same, and the lane bench's handover budget | same run |
| margins with wire loads doubled, every corner | no symbol error; smaller eye +0.2 to +0.8 mV, opening at the loop's phase -1.8 to +7.3 mV | printed, budgets in the datasheet's margin table | schematic: lane with seed-1 mismatch, block benches nominal | the sweep of `make margins` of 2026-12-22 (datasheet, Margins with wire loads doubled) |
| the slicer-and-demux block bench, every corner and both wire loads | worst hold slack 10.8 ps beyond its 25 ps (ff_cold, wire 1), `q` valid 169.9 ps before and 273.0 ps after the rising `ck2` at the least | at least 0 ps, 150 ps on each side | schematic, seed-1 mismatch, ideal clock phases, edge inputs of 0.1 mV | hand runs of `bench/characterise/demux_bench.py`, commit 2163240 (`doc/demux_bench.md`) |
| CI's wall time | 4954 s (82.6 minutes) with the logic's flow, its layout fault and the demux bench (pending `ci_time`) | under 45 minutes, 30 aimed | 8 cores, this project's machine | CI's test command in a clean clone with an empty HOME, commit d7cc01d |

Every lane point measures its own tables at its corner with seed-1 mismatch, trains the logic on the model and
runs the transistor lane on the codes that training found. The model's CTLE is its own circuit, integrated in time
from its devices' currents and charges measured at the corner, and its eye now agrees with the transistors' within
1 % at every point; its upper eye's centre is up to 1.33 mV off at three points against 1 mV. The thresholds at their
working levels miss their rows at tt, because a slicer's trip moves once its references sit at the working
thresholds, which neither calibration nor the model sees. The offsets after trim and the interpolator's largest step
miss their rows at every corner with today's slicer and interpolator, whose revision 2 is built after every part of
the specification stands. All of these stand on the pending list with their reasons. The logic runs its word clock
from a divider behind a clock buffer, takes the host on a clock of its own, and goes through the kit's stock flow
clean at both corners. The demux's divider reads `ckd` alone, so `ck2` divides by two at every interpolator code
however far the interpolator's duty-cycle error moves `ckdb`.

The last line of a whole sign-off run is SIGNOFF OPEN: the lane's rows are met (errors, symbols, slow-corner eyes,
energy and the model's eye agreement), the logic's rows are met (its bench, the reset test and the six rows of its
flow), the demux's rows on the interpolator's own clocks, the CTLE's peaking, the jitter tolerance, the
count of trimmed slicers and the interpolator's monotonicity and codes are met, and every other row of the
specification stands on the pending list (`signoff/pending`) with its reason, which CI prints. The lane's 8-word run
proves no error rate; it shows that those 128 symbols were decided right.

## Tools

The project needs the `signoff` command, which is installed on the project's machines and is its sign-off. Only
SIGNOFF PASS is signed off. It also needs ngspice 45 with OSDI and XSPICE `d_cosim`, Icarus Verilog 13, Verilator,
Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (their asap7 platform), KLayout and the ASAP7
kit under `$PDK_ROOT`. The real-number model is written for Verilator and its benches and tests
build it there; Icarus runs the logic's unit testbenches, the reset test and the logic inside the transistor lane.
`.ci/run` installs the Python packages (`requirements.txt`) and the Debian packages it uses, then runs the test
command below. `make lane`, `make model` and `make test` install the Python packages too, so the lane at tt and the
tests also run on a fresh machine by these commands alone.

## Commands

Run the lane at the typical corner and write its eye plot (`doc/eye_tt.png`). The target ends with the bench's own
exit status, which is 1 while a pending row is missed:

    make lane CORNER=tt

Draw the model's CTLE output over the transistors' at tt and at the lane point where the model's eye centres miss
most (`doc/model_vs_lane.png`), from the lane folders of a whole sign-off run:

    make model-vs-lane

Draw the smaller of the two eye openings against the data sampling phase, transistors beside the model, for one
corner at wire 1 and wire 2. The loop's settled phase of each data clock (`ckd`, `ckdb`) is marked on each curve and
the eye's middle is dotted. With `--pick` and several folder pairs, the script prints every pair's figures and plots
the corner whose transistors have the smallest opening at the loop's phase:

    python3 bench/plots/plot_margin_scan.py OUTPUT.png LANE_WIRE1 LANE_WIRE2
    python3 bench/plots/plot_margin_scan.py OUTPUT.png --pick TT_WIRE1 TT_WIRE2 SS_HOT_WIRE1 SS_HOT_WIRE2 ...

The model's phase comes from the lane's `model_loop_phase_ckd_ps` and `model_loop_phase_ckdb_ps`, or from the
`EYE_LOOP` line of `model_eye.log` for a folder made before the lane printed them. Both phases are taken into the UI
centred on that side's own eye middle, so they read against the same axis as the curve.

Run the logic's closed-loop bench, as the sign-off runs it:

    make logic-bench

Take the logic through the kit's stock OpenROAD flow into `build/flow` (one core, about half an hour), which ends with
its figures at each corner and its power at the typical corner, then draw the routed layout into
`doc/logic_layout.png`:

    make flow
    make logic-layout

Run the model bench at one corner (tables measured with seed-1 mismatch, training, the loop at rest, the
jitter-tolerance search and the long run), and write its training trace and jitter-tolerance plots
(`doc/training_tt.png`, `doc/jtol_tt.png`):

    make model CORNER=tt

Run it at every corner side by side, each corner in its own folder under `build/runs`, and write the summary
`doc/model_corners.md`, failures included (about 1500 CPU s a corner at tt on this machine):

    make -j4 model-corners

Measure the model's typical-corner tables on the transistor blocks again, without mismatch (about 700 CPU s), into
`tests/cases/model_tt`. Every table file carries a fingerprint of the netlists and of the code that measures them,
and the logic's bench refuses tables whose fingerprint differs from today's, so this runs after every change to a
block:

    make model-tables

A bench runs its decks one after another, each ngspice run on one thread, so that the sign-off schedules the cores.
Run one sign-off bench at one corner as the sign-off runs it, for example the interpolator, offset or CTLE bench:

    signoff sim signoff/pomtra.toml pi --corner ff_cold

The interpolator bench (seed-1 mismatch, all 64 codes and the wrap in one transient, about 1200 CPU s a corner) and
the offset bench (seeds 1 to 8, about 1050 CPU s a corner) also run by hand, and `make -j5 pi-bench` runs the first at
every corner side by side:

    python3 bench/benches/pi.py build/runs/pi --corner ff_cold
    python3 bench/benches/offset.py build/runs/offset --corner tt

The demux bench times the demux on the interpolator's own clocks. It runs the lane's clock path, the six slicers and
the demux with seed-1 mismatch through all 64 codes and the wrap in one transient, each slicer on its own PRBS7 and
`ck2` and `q` loaded by the logic's input stage (the kit's BUFx4 and INVx1 cells), and counts every `ck2` period more
than 12.5 ps off 500 ps as a lost cycle. By hand it also runs a few codes held longer (`--codes`, `--hold`) or
without mismatch (`--nominal`):

    python3 bench/benches/demux.py build/runs/demux --corner ss_hot --wire 2

The slicer's block bench runs one corner and one wire load a call (about 400 CPU s) and writes its figures to
`figures.txt` in its folder. Its help lists the trim codes it measures:

    python3 bench/characterise/slicer_bench.py build/runs/slicer/ss_hot_w2 --corner ss_hot --wire 2

Run the measuring code's tests:

    make test

The test command of CI builds the logic, runs `signoff run` on every configuration in `signoff/`, prints the
pending list and then runs the tests:

    make check

Run every margin at every corner and both wire loads: the trained lane, the interpolator, offset and CTLE benches
through `signoff sim`, and the slicer, slicer-and-demux, references and CTLE level block benches, each point in its own folder
under `build/margins` with one ngspice process, side by side on the cores (about 30 000 CPU s, a little over an hour
on 8 cores). It writes the margin table into the datasheet, the slicer-and-demux record `doc/demux_bench.md` and the
margin scan `doc/margin_scan.png`, failed points included:

    make margins

Each block bench also runs alone at one corner and wire-load factor, writing its decks, logs and `figures.txt` into
its run folder, for example:

    python3 bench/characterise/references_bench.py RUN --corner ss_hot --wire 2

`make channel` checks the channel against its own S21 and writes its result into `doc/`.

## Layout of the repository

| folder | contents |
| --- | --- |
| `analog/` | one block a file, and `lane.sp`, the top level that instantiates them; `pi.sp` and `demux.sp` are written by their generators beside them |
| `bench/` | `measure.py`, which signoff runs for every command bench and which hands the corner to one module of `bench/benches` |
| `bench/benches/` | one module a sign-off bench: `lane`, `model`, `rtl`, `pi`, `demux`, `offset` and `ctle` |
| `bench/lib/` | the measuring code that the benches share: the corners, the ngspice runner and waveform reader, the lane's constants, deck pieces and measurements, the table measurements in `tables.py` and the CTLE's device deck in `ctle_tables.py`, the mismatch transform `mismatch.py`, the jitter-tolerance search `jtol.py`, the opening against phase of a lane run `margin_scan.py` and the flops' setup and hold read from waveforms `flop_timing.py` |
| `bench/parts/` | decks and bench parts: channel, far-end driver, WCK, `iref`, the block decks, the logic's `d_cosim` wrapper `lane_logic.sv` and its input stage on `ck2` and `q` (`logic_load.py`, the kit's cells read at run time) |
| `bench/characterise/` | block benches run by hand or by make: channel, slicer, slicer and demux, clock path sweep, references, CTLE levels |
| `bench/plots/` | the eye plot of a lane run, the model's CTLE output over the transistors', the margin scan against sampling phase and the model bench's training and jitter-tolerance plots |
| `rtl/` | the receive logic: `rx_logic` and the modules it holds (`deser`, `phase_loop`, `prbs_gen`, `prbs_check`, `offset_cal`, `train_seq`, `regs`) |
| `tb/` | the logic's unit testbenches, its closed-loop bench around the model (`rx_bench.sv`), the model bench's testbench (`model_bench.sv`), the reset test, and the model's own testbenches (the lane model, its jitter and thresholds, and the CTLE alone on a recorded pad, `ctle_model_tb.sv`) |
| `model/` | the real-number model of the analog lane (`lane_model.sv`), its CTLE as a circuit (`ctle_model.sv`) and its table reader (`table_file.sv`), read from tables that `bench/lib/tables.py` measures, and the budgets as equations (`budget.py`) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measuring code, the bench parts, the model and the logic; `tests/cases` holds inputs written for them (the model's demonstration and broken table sets come from `tests/cases/generate_model_cases.py`), `tests/faults` the planted faults |
| `doc/` | datasheet, design review, failure notes, block bench results and plots |
