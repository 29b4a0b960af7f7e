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

## Lane bench

**Behavioural stand-ins failed their operating point.** B-sources divided by `v(vdd)`, which is zero at the first Newton iteration. They now divide by the parameter `vdd`.

**A node named like a parameter broke expressions.** With a top-level node `vdd` and `.param vdd`, expressions inside subcircuits read `v({vdd})`, and the operating point reported a singular matrix. The benches now name their supply nodes `avdd` and `avddq`.

**The logic saw ck2 on a data bit.** `d_cosim` fills a Verilog vector from its most significant bit, so the bridge lists must run MSB first.

**sel reached the interpolator 1 ns late.** `d_cosim` delays its outputs by 1 ns unless told otherwise. The model now sets `delay=1e-12`.

**The bench counted 107 errors where the checker counted none.** The decided stream starts with decisions taken before symbol 0, so the latency is negative. The correlation now searches both signs.

**Votes were checked against the wrong edge samples.** Start-up edges before reset shifted the clock edges by one, and boundaries crossing zero within the aperture were judged. Edges before reset are dropped, and a boundary whose sign changes within 4 ps of its sample is not judged.

**The transistor CTLE stopped the pulse deck with "Timestep too small".** Trapezoidal integration rang on the park source's branch. Every deck now runs with `method=gear`, set once in the sign-off configuration.
