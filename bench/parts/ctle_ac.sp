* Pomtra CTLE block bench: AC, DC transfer, park and step response

* corner: edit the model file and the lines below together
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.700 vddq=0.700 rfac=1.00 cfac=1.00 wire=1
.temp 25

.include ../../analog/ctle.sp
.include ../../analog/bias.sp

* six slicer inputs a side until the slicer reports its own figure
.param cslicer=1.0f

* supplies and reference
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddq vddq 0 {vddq}
Vref vref 0 {vddq-0.175}
Vpark park 0 0
Iref vddb iref 50u

* pad: 40 ohm termination and ESD load, then the 20 um route
Vsrc src 0 dc {vddq-0.175} ac 1 pulse({vddq-0.175} {vddq} 100p 25p 25p 10n 20n)
Rpad src pad {40*rfac}
Cpad pad 0 {200f*cfac}
Croute_in pad 0 {4f*wire*cfac}

Xbias iref vbn vddb 0 bias
Xctle pad vref park outp outn vbn vdd 0 ctle

* slicers and the 15 um routes
Cload_p outp 0 {6*cslicer+3f*wire*cfac}
Cload_n outn 0 {6*cslicer+3f*wire*cfac}

* output impedance probe, off except in the pole run
Iprobe_p 0 outp dc 0 ac 0
Iprobe_n 0 outn dc 0 ac 0

.control
set noaskquit

* operating point at the middle level
op
let vdd_v = v(vdd)
let vddq_v = v(vddq)
let ctle_out_cm_v = (v(outp) + v(outn))/2
let ctle_power_mw = -i(vdd)*vdd_v*1e3
let bias_power_mw = -i(vddb)*vdd_v*1e3
let vbn_v = v(vbn)
print ctle_out_cm_v ctle_power_mw bias_power_mw vbn_v
let level_low = vddq_v - 0.35
let level_high = vddq_v + 0.001
set vlow = "$&level_low"
set vhigh = "$&level_high"
set vtop = "$&vddq_v"
set vpark_on = "$&vdd_v"

* DC levels: -1, 0, +1 at the source
dc vsrc $vlow $vhigh 0.175
let out = v(outp) - v(outn)
let out_m1 = out[0]
let out_0 = out[1]
let out_p1 = out[2]
let ctle_spacing_upper_mv = (out_p1 - out_0)*1e3
let ctle_spacing_lower_mv = (out_0 - out_m1)*1e3
let ctle_spacing_mismatch_pct = 200*(ctle_spacing_upper_mv - ctle_spacing_lower_mv)/(ctle_spacing_upper_mv + ctle_spacing_lower_mv)
let ctle_dc_gain_g = (out_p1 - out_m1)/0.35
let out_cm = (v(outp) + v(outn))/2
let ctle_cm_at_m1_v = out_cm[0]
let ctle_cm_at_p1_v = out_cm[2]
let outn_at_p1_v = v(outn)[2]
print ctle_spacing_upper_mv ctle_spacing_lower_mv ctle_spacing_mismatch_pct ctle_dc_gain_g
print ctle_cm_at_m1_v ctle_cm_at_p1_v outn_at_p1_v

* small-signal response from the source behind the pad
ac dec 50 10meg 60g
let gain_db = db(v(outp) - v(outn))
let ctle_dc_gain_db = gain_db[0]
let ctle_peak_db = vecmax(gain_db)
let ctle_peaking_db = ctle_peak_db - ctle_dc_gain_db
let k = 0
let kpeak = 0
while k < length(gain_db)
  if gain_db[k] >= ctle_peak_db
    let kpeak = k
  end
  let k = k + 1
end
let ctle_peak_ghz = real(frequency[kpeak])/1e9
print ctle_dc_gain_db ctle_peak_db ctle_peaking_db ctle_peak_ghz

* output pole from the output admittance at 8 GHz
* Cdeg has bypassed the degeneration well below 8 GHz, so the admittance there is one
* conductance and one capacitance, and their ratio gives the pole.
alter vsrc ac = 0
alter iprobe_p ac = 0.5
alter iprobe_n ac = -0.5
ac lin 3 7g 9g
let yout = 1/((v(outp) - v(outn))/2)
let ctle_out_cap_ff = imag(yout[1])/(2*pi*8e9)*1e15
let ctle_out_res_ohm = 1/real(yout[1])
let ctle_out_pole_ghz = 8*real(yout[1])/imag(yout[1])
print ctle_out_pole_ghz ctle_out_res_ohm ctle_out_cap_ff

* 175 mV step from the middle to the top level, 25 ps edges
alter iprobe_p ac = 0
alter iprobe_n ac = 0
tran 1p 1.2n 0 1p
let step_out = v(outp) - v(outn)
let n_last = length(step_out) - 1
let out_start = step_out[0]
let out_final = step_out[n_last]
let step_size = out_final - out_start
let ctle_overshoot_pct = 100*(vecmax(step_out) - out_final)/step_size
let k = 0
let ksettle = 0
while k < length(step_out)
  if abs(step_out[k] - out_final) > 0.05*abs(step_size)
    let ksettle = k
  end
  let k = k + 1
end
let ctle_settle_ps = (time[ksettle] - 112.5p)*1e12
print step_size ctle_overshoot_pct ctle_settle_ps

* parked: pad at the top level must not reach the outputs
alter vpark dc = $vpark_on
alter vsrc dc = $vtop
op
let ctle_park_offset_mv = (v(outp) - v(outn))*1e3
print ctle_park_offset_mv
echo ctle_ac_done
.endc
.end
