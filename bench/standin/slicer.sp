* Behavioural slicer: ideal comparator sampled on the rising clock, no offset, trim ignored
.subckt slicer inp inn refp refn clk q qb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
Bcmp cmp vss V = 0.5*v(vdd)*(1 + tanh(5000*((v(inp) - v(inn)) - (v(refp) - v(refn)))))
Bclk clkin vss V = v(clk)/{vdd}
Bin cmpin vss V = v(cmp)/{vdd}
Aadc [cmpin clkin] [dcmp dclk] slicer_adc
Aff dcmp dclk NULL NULL dq dqb slicer_ff
Adac [dq dqb] [qn qbn] slicer_dac
Bq q vss V = v(qn)*v(vdd)
Bqb qb vss V = v(qbn)*v(vdd)
.model slicer_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model slicer_ff d_dff(clk_delay=25p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model slicer_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends slicer
