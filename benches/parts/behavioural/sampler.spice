* behavioural stand-in, bench only
.subckt sampler inp inn ck q qb vdd vss
bdiff diff vss v = v(inp) - v(inn)
aadc [diff] [ddiff] sampler_cmp
aadck [ck] [dck] sampler_adc
aff ddiff dck null null dq dqb sampler_dff
adac [dq dqb] [q qb] sampler_dac
.model sampler_cmp adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model sampler_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model sampler_dff d_dff(clk_delay=120p rise_delay=1p fall_delay=1p)
.model sampler_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends sampler
