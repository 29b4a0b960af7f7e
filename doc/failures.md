# Design failures

Each entry is a failure met while building the lane, with its cause and the fix that went in.

## Channel

**First ladder fit matched poorly (S11 of -3 dB at 4 GHz).** The fit was made for loss alone, with fixed corner frequencies, and gave negative dielectric values. The skin branches' inductance was far larger than the ladder's own, which carries only about 20 ps of delay. The fit now takes S21 and S11 together, with every element kept positive.

**An unconstrained fit had 300 ps of delay at low frequency.** It matched S21 within 0.01 dB but put a skin corner at 35 MHz. The total skin inductance and dielectric capacitance are now capped at twice the section's own L and C. Forcing a flat group delay instead stalled the fit at -3.5 dB, because a sqrt(f) loss brings extra delay at low frequency.

## CTLE and bias

**NMOS tails gave 0.5 dB of peaking.** The mirror and tails sat in triode with the sources at 84 mV. Wider devices at low current density and an slvt device above the bias reference fixed the peaking.

**NMOS tails gave 16 to 20 % level-spacing mismatch at tt.** The pad-side tail left saturation at the low pad level, and drain-induced barrier lowering is strong. With ideal current sources the mismatch was -2 %. The tails are now resistors, so the CTLE does not use `vbn`.

**The upper eye was compressed with lvt or slvt inputs.** The pad-side device went linear with the pad at VDDQ. The pair is now rvt.

**A 2-fin pad switch cost 1.2 dB of peaking.** It is now 6 fins.

**The level spacings still disagree at three corners.** With resistor tails the spacing mismatch is 1.4 % at tt but +32 % at ss_cold, -31 % at ff_hot and -20 % at ff_cold. The pad-side source must follow about 0.21 V of the pad's swing, and the threshold spread moves that range by about 40 mV. This is open and listed.

## Logic

**Async-reset flops stayed unknown.** A reset held at 0 from time zero gives no falling edge. The unit benches drive an X-to-0 edge, and the lane wrapper ANDs a 1 ps power-on pulse into `rstn`.

**No acquisition from 10 of the 64 start codes.** From codes 0 to 4 and 32 to 36 the data slicers sample within about 20 ps of the boundaries, see no +1/-1 pair and give no vote. `phase_loop` now steps the code by one after 16 words with no vote at all.

**Calibration trimmed the even slicers 14 mV off.** The sequencer started the successive approximation as soon as it
set `park` and `zero`, while both thresholds were still falling from about 70 mV with the references' time constant.
The first steps were judged on the old thresholds. The sequencer now waits 30 words after setting them (the
closed-loop bench, demonstration tables).

**Random edge votes declared lock.** With the edge slicers replaced by random bits, the code drifted into a zone of
codes where the data is sampled near the boundaries and no vote comes. The search step pushed it out, and random
votes pushed it back, so the code stayed inside four codes for hundreds of words and met the span-and-reversal rule
even with 256-word windows. A window that sees a search step now fails. The plan's 32-word window also failed this
case by arithmetic alone (58 % of windows met with the accumulator threshold at 2), so the default window is 256
words.

**The vref search stopped 19 mV off with no flag.** A far end that idles at its top level until the host's request
reaches it drove the code up on saturated counts, and the first count on the middle level reversed the search and
stopped it there. The search now stops on the second reversal.

**Dead edge slicers reached data as locked.** Both edge slicers beyond the trim range got `cal_fail`, training went
on, and a loop that could not track was declared locked. An edge slicer's `cal_fail` now ends training with its own
flag.

**A go written during calibration was lost.** It is still dropped, because the host wrote it out of turn, but it now
sets a flag.

**Leaving manual mode kept the lane in data** on trims at 64, `vref_code` 32 and `scale` 9. The sequencer now goes to
IDLE.

**The override case read its start code before its register writes.** On the tables of a pass-gate interpolator
that was tried, the loop still moved during the word clocks that the two writes take, so the case saw a jump of
three codes and 30 moves instead of 32, though the sel monitor found no word with more than one change. The case now
takes its start code once the override is on and expects as many moves as the codes between it and the target.

**A reversal count could not tell lock from random votes.** A locked loop at the reset threshold of 2 reverses on
only 0.33 to 0.48 of its steps, less than a random walk's half, because with about 3.5 votes a word and its latency
it overshoots and runs up and down over a few codes. Lock is now judged on the step rate and on turns (a reversal
straight after another), which random votes make on about half their reversals.

**The span rule let random votes through at loop threshold 8.** Random votes rarely step there, so the code stayed
within six codes and reached data in a scratch trace. Under the present rule a loop at threshold 8 steps on about
16 % of words and never locks, so thresholds other than 2 are for characterisation only.

**The watchdog could not reach a long limit.** Its silence counter was seven bits wide whatever the limit, so any
limit above 127 host cycles was never reached and `reg_busy` would hang on a stopped word clock. A copy with a limit
of 400 cycles failed the case `clock_stop_cal`. The counter's width now follows the limit.

## Logic flow

**The word clock's tree was never built.** The stock flow buffers every port, and a buffer on the `wclk` output made
the tree builder take the word clock's net as already built (CTS-0105), so all its registers hung on the one BUFx4
(about 760 ps). Only inputs get port buffers now.

**A multi-corner session gave a false hold miss.** With both corners loaded, the generated clock's latency at the
fast corner came from the slow one, and `reg_address` to `reg_read_data` read -100 ps. The figures are now read one
corner a session.

**Clock groups dropped the crossings' bounds.** `set_clock_groups -asynchronous` removes every check on those paths in
OpenSTA, a `set_max_delay` included. The crossings now lose only their hold checks and keep a maximum delay.

**Global routing stopped in hold repair** with ODB-1200 (a load pin not on its net) while the word clock's tree was
missing. It did not come back once the tree was built.

**Repair after the tree ran over 15 minutes on one core** with every failing endpoint in play and never moved the worst
slack. It now takes the worst 10 %.

**Setup missed by 900 ps at the slow corner.** The platform maps every adder onto its full-adder cell, whose sum
output takes 80 to 130 ps there, and the checker's counts, the sequencer's ones count and the vote count became chains
of them. The flow now lets abc build adders from gates. The vote count on `ck2` then still missed by 6 ps, so each
cycle's votes are registered as two pair sums and the running count is one add.

## Lane bench

**Behavioural stand-ins failed their operating point.** B-sources divided by `v(vdd)`, which is zero at the first Newton iteration. They now divide by the parameter `vdd`.

**A node named like a parameter broke expressions.** With a top-level node `vdd` and `.param vdd`, expressions inside subcircuits read `v({vdd})`, and the operating point reported a singular matrix. The benches now name their supply nodes `avdd` and `avddq`.

**The logic saw ck2 on a data bit.** `d_cosim` fills a Verilog vector from its most significant bit, so the bridge lists must run MSB first.

**sel reached the interpolator 1 ns late.** `d_cosim` delays its outputs by 1 ns unless told otherwise. The model now sets `delay=1e-12`.

**The bench counted 107 errors where the checker counted none.** The decided stream starts with decisions taken before symbol 0, so the latency is negative. The correlation now searches both signs.

**Edge bits were checked against the wrong instants.** Start-up edges before reset shifted the clock edges by one. Then, on transistors, 16 edge bits disagreed with the CTLE output at the clock pin's mid-rail crossing, all in the same direction, because a StrongARM decides a few ps after that crossing. Edges before reset are dropped, the sampling delay that best explains the bits is fitted (3 to 4 ps at tt), and a boundary whose sign changes within 4 ps of that instant is not judged. Every edge bit is checked, not only the voting ones. Shifting the bits by two boundaries, as an unmatched demux stage would, gives 81 faults in 144 on the same run.

**The logic saw each ck2 edge twice.** An `adc_bridge` with `in_low` 1 mV below `in_high` passes through the unknown state on every edge, and Verilog counts 0 to X and X to 1 as two rising edges. The bridges now have one threshold.

**The transistor CTLE stopped the pulse deck with "Timestep too small".** Trapezoidal integration rang on the park source's branch. Every deck now runs with `method=gear`, set once in the sign-off configuration.

**The demux had no operating point.** TSPC outputs float while their clock is low. Every deck now runs with a 1 Gohm shunt on every node (`rshunt`), set once in the sign-off configuration.

**Runs ended with "Timestep too small" on the last time point or in the first 40 ps.** A stop on the symbol grid, and a 5 ps step limit with the transistor slicers, both ended runs early. The stops now sit 7.3 ps off the grid and the lane's step limit is 3 ps.

**The planted fault was a crash, not a catch.** With the termination returned to vss the lane decided 108 of 172 symbols wrong, but the bench also stopped because the checker never seeded, and a stopped bench gives no figure. The bench now stops on an integrity check (checker, interpolator edges, edge bits) only when it counts no symbol error; otherwise the error count fails the row.

**The trained lane had no operating point at ss_hot.** With seed-1 mismatch and the trained codes, Newton, gmin
stepping, source stepping and ngspice's own transient operating point all failed on the whole lane deck at ss_hot
(CI's first run of the trained lane). Node voltages from the same deck without mismatch did not help as a
`.nodeset` at ss_hot with wire loads doubled, and a supply ramp left `vref` at 72 mV, because its node settles with
10 ns. The nominal lane's own operating point converges by source stepping, so the mismatched deck started from it
(`uic`), on the view that the two differ by offsets of a few mV that settle within the first word. They did not, as
the next two entries show.

**The whole mismatched lane found no operating point from a nodeset either.** We tried it again at ss_hot with wire
loads doubled, seed 1 and the trained codes (`vref_code` 13, `scale` 7). With the nominal lane's point as a
`.nodeset` on every node, Newton, dynamic and true gmin stepping, source stepping and the transient operating point
all failed, the last with "Timestep too small" after 237 CPU s. The same nodeset with the front end's nodes taken
from its own mismatched operating point failed the same way (249 CPU s), and so did `gminsteps=50 srcsteps=50
itl1=500` on top of it (307 CPU s). The supply branches read NaN at the end and the node that ngspice blamed moved
from run to run (`xlane.ckd_s0`, `pad`, `xlane.xslicer0.tail`), so the iterate went NaN somewhere in the lane, and a
closer start for the front end did not reach it (hand runs of the lane bench's deck).

**Mismatched front-end values under `uic` left `vref` drifting.** Taking the nodes of the references, the bias and
the CTLE from the mismatched front end alone moved `vref`'s start by only 0.006 mV at ss_hot with wire loads
doubled (`vthn` by 3.1 mV, `outp` and `outn` by 1.0 and 1.6 mV), and `vref`'s drift over the compared symbols stayed
at -0.61 mV, as from the nominal start. The cause was `uic` itself. ngspice takes no `.ic` on a BSIM-CMG device's own
nodes (it warns "IC on non-existent node" for `n.xlane.xctle.n1#di` and 2599 others), so they started at 0 V, and
the first time step moved `vref` from its initial condition of 493.03 mV to 494.26 mV, `iref` to -10 mV and the
CTLE's outputs by 60 to 100 mV. `vref` then recovered with its 10 ns over the compared symbols. The lane deck now
runs without `uic`. Its `.ic` lines hold every node through the transient's operating point, which then solves only
the devices' own nodes. The drift fell to -0.03 mV at that point and -0.04 mV at tt, and the deck took slightly
fewer Newton iterations than from `uic` (33 194 against 33 407 at ss_hot, lane bench runs side by side).

**The interpolator's thinned sweep did not settle at the slow corners with wire loads doubled.** With every fourth
code, a step moves four units at once, and an edge whose ramp was under way when `sel` changed came 17 ps into a
22 ps step 100 ps later (ss_hot). The window of the last 1.6 periods then held an edge of each code (5.4 ps spread).
A thinned sweep now holds each code three periods, so its window starts 350 ps after the step.

**The trim table's search lost code 96 at ss_hot with wire loads doubled.** The search walks the codes with a
predicted step of 1.15 mV a code and then brackets the trip within about 12 mV. Across the carry to code 96 the trip
lies 6.8 mV above its prediction at ss_hot with wire 1 and beyond the search's reach with wire 2. The first step of
every code is now 12 mV, which brackets 24 mV.

## Slicer

**PMOS instances named P were not found.** BSIM-CMG instances must start with N.

**A trim on xr alone left 10 mV of offset at code 64 and memory from cycle to cycle.** The nodes behind large resistors recharged slowly. The trim now has a full network on both sides, with the resistors next to the integration nodes and the switches below them.

**A NAND SR latch loaded the StrongARM by its state, giving about 25 mV of hysteresis,** and a NOR latch was too slow (90 to 110 ps clock-to-q at ss). The outputs now drive q and qb directly through buffers with a weak keeper (38 to 45 ps at ss).

**A separate clocked trim tail compressed the trim curve.** Its current started late. The trim current now returns into the main tail.

**Segment weights do not match the sum of the LSBs over corners.** They were tuned at tt, so the largest step is 6.25 mV at ss_hot. This is open and listed.

**16-fin input pairs left the offset budget short, because the latch pair dominates.** A redesign with 16-fin input
and threshold pairs and a trim DAC of small copies of the input devices (gates shifted around the input common mode,
so the step tracks the pair's gm) held the step at 1.37 to 1.73 mV at ff_hot, with about +-75 mV of range at the
slow corners. Input-referred, though, the 6-fin latch NMOS pair carries a coefficient of 1.65 (today's slicer 1.35),
which gives 24.8 mV of the 29.3 mV sigma at tt, so 4 sigma of the lane's total is about 124 mV. The larger pairs and
a 40-fin tail also raised the kickback from 7.5 mV to 27 to 50 mV against 3 mV, and doubled the devices a slicer.
It is not in the design. Its trim taps had to come down to 90 %, because the bit-4 cell grows at ff and the step
reached 2.21 mV there. On the way, trim gates without decoupling swung 100 mV each cycle and made the trim run
backwards, and a DAC biased from a fixed 0.7 VDD spread the step 1.46 times over corners.

**A double-tail slicer did not meet the offset budget either.** We tried a first stage with 16-fin input,
threshold and trim pairs on a 4-fin tail, a second stage with a 6-fin input pair and a 6/4-fin latch, and a trim
that pulls the trim pair's gates apart by resistors, in 44 transistors. Clock-to-q (36 to 42 ps at ss with 10 mV)
and power (20 to 30 uW) were met, but the first stage's gain at the latch's decision was only 1.1 to 2.1, not the 4
the budget assumed, and the latch's PMOS pair, not the second stage's input pair, was the largest second-stage term.
The slicer's own sigma came to about 31 mV at tt, against a range of +-78 mV at ss_cold to +-145 mV at ff_cold. The
step ran 1.20 to 2.63 mV over corners, because the trim pair sits near weak inversion, and the kickback was 12 to
32 mV with an aperture of 7.4 ps. Switched copies of the input device on the shared tail compressed (64 fins moved
the trip only 61 mV and halved the gain), and a stronger tail let the first stage discharge before the latch turned
on. It is not in the design (slicer bench runs at all five corners, design session).

## CTLE in the lane

**The CTLE peaked 7.93 dB in the lane's own loading at tt, over the 7.5 dB limit.** Its block bench drives the pad
from 40 ohm and gave 7.45 dB, but in the lane the channel's 40 ohm meets the 40 ohm termination, so the pad sees
20 ohm and its pole moves up. The model bench measures the CTLE behind that source with the six real slicers as its
load. Two ways down were tried in the lane at tt. Keeping 1500 ohm and taking the capacitor to 150 fF gave 7.14 dB
with the DC gain unchanged, but the peak moved to 5.9 GHz and the lane at tt with wire 2 started from code 1 and
made 71 symbol errors. Taking the degeneration to 1100 ohm and 270 fF gave 7.11 dB at 4.5 GHz, no error at tt at
either wire load and a larger eye (181 mV against 162 mV), at 0.9 dB more DC gain. That moved the upper threshold at
the design-default codes from 2.1 to 9.45 mV below its eye centre, and the threshold row stays open until the lane
runs on trained codes.

## Clock path

**The first ramps were off-centre, with -15 to -24 ps of duty-cycle error at tt.** The ramps swung 0.05 to 0.55 V, 30 mV below the unit inverters' threshold. A stronger PMOS in the shaper (40:36) and 200 fF ramp capacitors fixed tt.

**Quadrature error up to 10 ps with 50 fF ramp capacitors.** The selected units load the phase lines differently at each code. 200 fF brought it to 1.03 ps at tt.

**The duty-cycle error still depends on the code and the corner** (-16.2 ps at ss_cold, +8.0 ps at ff_hot), and the largest step at ff_hot is 6.10 ps. These are open and listed.

**With seed-1 mismatch the largest step misses 6 ps at every corner**, from 6.37 ps at ss_cold to 9.05 ps at ff_cold
(hand runs of `bench/benches/pi.py`). The unit inverters switch far faster than the 62.5 ps phase spacing at the fast
corners, so the mix is not a weighted average of two ramps, and 1-fin units add their own spread. A redesign was
tried and is not in the design yet:

- Pass-gate units with 1-fin gates and the same 200 fF ramps gave 7.41 ps at ff_cold, since the ramps reach the
  rails there.
- Larger plain ramp capacitors (300 and 400 fF) helped ff but left ss_cold unsettled, with small triangles centred
  below the squaring threshold.
- Unit inverters into a capacitive mix node drifted with the code, with or without a diode load, and did not settle
  at ss.
- Pass gates straight into a 10 fF mix node (2-fin PMOS, 1-fin NMOS), with ramp loads made of gate capacitance so
  the ramp slows at ff with the shapers, met the step at four corners, but its clock-path deck at tt with seed 1
  found no operating point. Direct Newton, gmin stepping and source stepping all failed, and so did ngspice's
  transient operating point at its default 100 ns step. Circuit changes near it (squaring inverter size, a hold
  resistor on the mix, the shaper's width) moved the failure between tt and ss_hot, and a tenfold node shunt moved
  it to ss_hot and ff_hot.
- Ramping the supplies over 1 ns and settling for another 1 ns at a 2 ps step (`optran 0 0 0 2p 2n 1n`) gave every
  corner an operating point, for about 35 CPU s a deck (5 and 10 ps steps failed at tt). The lane deck's logic
  co-simulation repeats the operating point at each event iteration, over thirty times in one run at tt, so there
  the ramp can only be a fallback. With it the pass-gate design met 5.04 to 5.22 ps at all five corners, and the
  lane at tt and the model bench at tt passed. But its squaring inverter, with equal fins, left 8 to 11 ps of
  duty-cycle error at tt without mismatch, and with those tables the logic's bench failed 72 checks. From half the
  start codes the loop wandered over codes 48 to 54 with error-free data and never met the lock rule's span.
- A 3-fin PMOS in the squaring inverter centred the duty cycle at tt (-0.9 to +2.2 ps without mismatch), and the
  logic's bench (with its override case mended, see Logic), the model bench and the lane at tt passed. With seed 1 the largest step was 4.97 to 5.34 ps at
  tt, ss_cold, ff_hot and ff_cold. At ss_hot, though, the duty-cycle error reached -24 to -31 ps, the interpolator
  bench stopped because no data clock had two edges in its measuring window, and the lane at ss_hot with wire
  loads doubled stopped on an edge bit that disagreed with the CTLE output's sign.

No squaring threshold fixes a duty-cycle error that spreads about 35 ps over the corners, so the pass-gate design
waits for the duty-cycle correction of review R4 and is not in the design. Each figure above comes from hand runs
of `bench/benches/pi.py`, `signoff sim` of the lane, model and rtl benches, and short sweeps at tt, all in the design
session.

## Demux

**Divider hold slack was 9.9 ps.** The toggle loop's hold margin was only the flop's clock-to-q. The divider now takes its feedback from ck2, behind its two buffers and two more inverters.

**The divider lost ck2 cycles on the interpolator's own clocks.** It looped through a retimer on ckdb, which the
interpolator's duty-cycle error brings to within 92.3 ps of ckd at ss_hot with wire loads doubled, so the retimer
had 17.8 ps of setup (seed-1 mismatch) and, without mismatch, ck2 lost 9 cycles over the 64 codes. The same spacing
left the odd streams' second bits 7.1 ps of hold, because ck2b came from the loaded ck2 (hand runs of the demux
bench on commit 0242abc). The divider now loops on ckd alone, the retimer samples ck2n and ck2b is buffered from
ck2n.

**Edge rank-1 setup slack was 15 ps at tt.** A tiny input makes the edge slicer late. The edge flops now capture on cke and ckeb delayed by inverters, two on cke because the odd edge's rank 2 follows on ckeb and four on ckeb.

**With wire loads doubled, q was valid only 111.6 ps before the rising ck2 at ss_hot** (120.4 ps at ss_cold,
slicer-and-demux bench in the sweep of `make margins` of 2026-12-22), against 150 ps on each side of that edge,
while 359.7 ps followed it, because the output rank's clock ck2b came from
the loaded ck2. With ck2b buffered from ck2n, q is valid 169.9 ps before and 304.2 ps after the rising ck2 there
(slicer-and-demux bench, commit 2163240).

## Block benches

**The slicer-and-demux bench stopped at ss_hot with no transition at one edge flop's input.** It centred the edge
slicers' 0.1 mV inputs on a threshold found by a plain search, while an edge slicer's trip moves 2 to 7 mV with its
previous decision. The bench now searches each edge slicer's trip after a forced 0 and after a forced 1 in its own
circuit, and places every 0.1 mV input on the trip for the decision before, right after a forcing cycle.

**The slicer bench's 0.1 mV clock-to-q decided wrong at ss_hot with wire loads doubled.** A weak decision two
cycles earlier moves the next trip by 0.4 to 0.8 mV. Each trip for that test is now searched with the same forced
history as the timing deck, and a toggling 0.1 mV pattern starts with a forced 0, because it could otherwise lock
into the wrong phase inside the 1.15 mV decision memory.

**The slicer bench's aperture search left its window in its second round.** A trip moves by up to 1 mV between
decks with the time steps, and the second round had no margin. The search now reaches 32 mV either side of its
trip, each aperture point is set against its own deck's outer balances, and the bench fails with a message if the
window lies outside the shifts.

**The logic's bench refused its typical tables in CI.** The wire-load option of the hand runs went into
`corner_from_table` in `bench/lib/tables.py`, which is part of the tables' fingerprint, so the committed tables in
`tests/cases/model_tt` no longer matched. The option now lives in `bench/lib/hand_corner.py`, outside the
fingerprint, and a test compares the committed tables' fingerprint with today's.

**The CTLE fault no longer reached `ctle_peaking`.** The CTLE's level spacings had joined the sign-off `ctle`
bench, and with the termination tied to ground the pad's mid level (161.6 mV) lies outside `vref`'s range, so the
whole bench stopped and the peaking gave no value. The spacings now have their own block bench.

## Threshold generator

**vref rode the data at 2.5 mV peak to peak** through the CTLE's input pair. The vref network is now 10 kohm with 1 pF.

**DC sweeps over code fell back to gmin stepping and some points returned wrong values.** The bench solves each point as its own operating point, retries, and checks the supply power before it counts a point.

**The model bench's references deck stopped at ff_cold** with "timestep too small" a few ps into a `vref_code` edge, at 1.32 us with seed-1 mismatch and at 4.20 us without. The block alone did the same, and so did a cut-down with only the code buffers and two DAC legs. The 1-fin buffers' outputs carried only the 0.15 fF wire load and device charge while they drive megohm legs, and the Newton iterate went NaN at an edge whose accepted state matched an earlier edge that passed. A larger shunt or trapezoidal integration only moved the failure. Each code and scale line now carries 1 fF for the bodies of the legs it feeds (an estimate), and the deck ends at all five corners with seed 1. At ff_cold its tables lie within 0.04 mV of a run that ended by the larger shunt alone.

## Model

**The model lost the far end after a long park.** While `park` is set the CTLE output does not depend on the far
end, so the symbol cursor stopped moving. After more than the ring's 1024 symbols it pointed at overwritten slots and
every later sum was zero, so acquisition saw only the middle level and timed out. The cursor now restarts from the
oldest symbol the ring still holds.

**The trim table was not monotonic.** A slicer's trip point moves 3.3 to 3.9 mV with its previous decision at tt, and
a plain servo settled anywhere inside that band. The table now holds the mean of the trip after a 0 and after a 1.
The model has no term for the band yet.

**Decks that define their own subcircuits could not take mismatch.** The interpolator and slicer-offset decks hold
a wrapper subcircuit in their body, and the transform refused a `.subckt` in the top text. The bench now moves
every subcircuit a deck defines into the definitions before drawing.

**The CTLE fault went uncaught in CI.** With the degeneration capacitor a decade off, the model no longer trained,
and the model bench exited on that failed check, so its peaking figure never reached the row it guards. A failed
rest run is now a result: the bench prints the tables' figures and the peaking, marks the run as not trained and
stops before the jitter search, whose rows then have no figure and fail.

**The model bench took over 20 minutes of wall time.** Its interpolator sweep ran 65 codes in one transient of
about 1000 CPU s. The table's sweep now runs in eight parts of eight codes, in parallel with the other table decks.
The interpolator bench keeps its single transient, since it also counts every edge across the codes.

**The model bench stopped at every corner but tt.** At ss_hot the interpolator table's parts 4 and 5 found no
transient operating point, because the demux's dynamic nodes float with WCK and `rstn` low at t = 0. The
interpolator decks now ramp the supplies first (`optran`), which moves the phases by under 0.001 ps. At ff_hot the
trim table was refused because its trip falls 1.70 mV at the carry from code 31 to 32, where the segment resistors
tuned at tt take over from the binary bits. That fall is the slicer's own, so the table keeps it and the bench prints
the trim's smallest step with its sign. The references deck at ff_cold is under Threshold generator.

**The model's tables stopped at ss_hot.** The CTLE's level curve fell 0.54 mV above a pad of 0.78 V, in a sweep
that ran to 0.80 V, 135 mV past VDDQ. The pad rests at VDDQ with the far end idle and goes above it only by the
channel's overshoot, so the sweep now ends 100 mV above VDDQ (0.765 V at the slow corners, 0.80 V elsewhere as
before) and the model holds the curve flat beyond it. The interpolator table was refused too, because with seed-1
mismatch `ckdb` sat 21 to 30 ps early and the table's check allowed a tenth of a period (25 ps) from each column's
place. That check was there to catch a swapped or misnamed column. It now asks for the columns in the order ckd,
cke, ckdb, ckeb, each less than a quarter period from its place, which still refuses every swap of two columns but
lets through a larger duty-cycle error than before. The duty-cycle error is the interpolator's own, held to
+-2 ps by its bench's figure (on the pending list), and the model carries it as measured, as it does the trim
table's fall. The bench prints the table's worst spacing error.

**Training on the model fails at ff_hot: `vref` cannot reach the pad's mid level.** The channel's 6.65 ohm of DC
resistance (six sections of 1.109 ohm) adds to the far-end driver's 40 ohm, so the pad's mid level sits at 0.739 VDDQ at ss_hot and
0.799 VDDQ at ff_hot, against the references' range of 0.70 to 0.80 VDDQ. At ff_hot the top code gives 587.7 mV and
the `vref` that training wants lies 0.27 mV above it, so the search ends on code 63 with its time-out flag. The
range has no room at that end for the data slicers' residual offsets. A range of 0.70 to 0.84 VDDQ was
reviewed and not built, because it moves the untrained lane's default, its steps break the `vref` budget at the
slow corners, and with `vref` reached ff_hot still fails in acquisition at the reset `scale` (Design review, Review of
the proposed `vref` range). The fix that went in is the review's: the range moved to 0.72 to 0.82 VDDQ in the same
64 steps, the untrained default moved to code 19 (0.750 VDDQ, where code 32 was), and acquisition starts at `scale`
4 instead of 9. The model bench at ff_hot then trained in 1538 words on `vref_code` 50, 0.02 mV from the pad's mid
level, and at ss_hot in 1271 words (design session, seed 1), and the lane bench trained at ff_hot with wire loads
doubled in 1545 words (design session).

**The model's eye at ff_hot came out 25.6 % larger than the transistors'.** The lane bench now compares the two on
the same pattern and codes. At tt they agree within 2.7 % (177.5 against 182.4 mV), but at ff_hot with wire loads
doubled the model gives 124.6 mV where the transistors give 99.2 mV (design-session hand runs). The model takes the
CTLE output's own pulse, refers the sum of pulses back to the input by the DC gain and puts it through the DC level
curve. So an outer level is compressed twice (an isolated +1 rises 220 mV in the model at tt against the pulse
table's 266 mV), and at ff_hot the curve flattens near +-145 mV while the transistors' +1 and -1 samples reach +230
and -230 mV at speed. The model's +1 level then spreads over 9 mV instead of 96 mV. Its middle level also spreads over
14 mV instead of 38 mV and sits 14 mV lower, which the compression does not explain. Mended by making the model's
CTLE its own circuit, integrated in time from its devices' DC currents and terminal charges measured at the corner
(`model/ctle_model.sv`). The same comparison then gave 99.0 against 99.2 mV at ff_hot with wire loads doubled
(-0.14 %) and agreed within 0.81 % at every point (`signoff sim` of the lane at every point, commit ecaf6dd).

**Decks side by side made CPU figures unreadable.** Each bench now runs its decks one after another, so the
sign-off schedules the cores. The table's eight parts from reset, made for parallel decks, then cost 2000 CPU s
where one sweep costs about 1250 s, and the model bench, started last, ended CI's spec check alone (83 minutes, CI's
run of 02b2e47). The table now takes the interpolator bench's single sweep, which ends on code 0 again and must
agree with its start within 1 ps. The model bench fell to 1943 CPU s and CI to 77 minutes (CI's run of ca4b375), still
over the limit, because the benches add up to 46.6 minutes of eight cores.

**The equation model's outputs first carried the slicers' input capacitance with their clocks low.** The AC run gave
3.53 fF on each output at tt, routes included, and 4.57 fF with the clocks high, because a StrongARM's input pair
conducts while its clock is high. Driven by the transistor lane's own pad and `vref` at tt, the model's CTLE alone
missed the lane's output by 1.87 mV rms with the clocks-low load and by 1.39 mV rms with the mean of both, which is
what a clock high for half its period gives (design session, on the lane deck's record of commit f900574). The load is
now that mean. The rest of the gap is the slicers' kickback on their clock edges, which the model does not carry.

**A 25 mV step in vds left the model's DC output 1.6 mV off at the top of the pad's swing.** With the pad near VDDQ
the CTLE's input device sits near the edge of saturation, where its current bends fastest in vds. Against the
transistors' DC sweep at tt the model missed by 1.60 mV at most with 25 mV steps, 1.10 mV with 12.5 mV steps and
1.02 mV with 5 mV steps in vgs as well, all at a pad of 660 to 690 mV (design session). The pair's table now steps
vds by 12.5 mV (50 765 points a device). The transistors' own DC solution moves by up to 0.8 mV between the sign-off's
`reltol=2e-3` and `reltol=1e-5` at the same points, so a sweep at the sign-off's tolerance carries that much of its own.

**The model became 20 to 30 times slower.** The old model summed pulses at the four data and four edge instants of a
cycle; the new one integrates five nodes at every ps, each step a trilinear reading of two pair tables, a bilinear
reading of the switch table, a 5 by 5 solve and the pad's pulse sum. In Verilator's code one step takes about 6300
instructions (callgrind on a training run, design session), and the model fell from 296 000 to about 11 000 symbols
a CPU second. Compiling Verilator's fast and slow code at -O2 in place of -Os and -O0 gained about 10 %, converting
each symbol to int before it meets a real (Verilator takes a byte to real through its wide-integer routine) 7 %, and
one call site for the integration in place of one for every reading nothing measurable; moving the integration into
an event-triggered block made it slower. The jitter-tolerance search and the logic's bench stand over their budget of
twice their former CPU (pending `model_cpu`).

**The first integration read `vref` as 0 before the first code.** The CTLE's integration starts some ns before the
first instant, and `vref`'s lag had no start value until a code changed, so the model's demonstration set left its
device tables' grid 53 085 times before its first cycle (the model's own test). The first codes now hold from the
start of the integration.

**The pulse window started 1 ps late.** The pulse's launch is a sum of UIs that lands a rounding error above its grid
point, so the window's first row repeated the next one (the pulse deck's own test). The window is now cut by index.

**The jitter search's ramps took the CTLE off its tables.** A ramp runs to 8 UIpp whatever its first error, and at
200 MHz overlapping pulses take the pad beyond its swing, so the model's grid check stopped the model bench at tt in
its last ramp, long after that ramp's first error (word 724 of 10 000). Steps off the grid are now counted, held at
zero by every job but the trials, and a trial fails only when the CTLE leaves its tables before its first error.

