* behavioural stand-in, bench only
.subckt clk_div ck rst q qb vdd vss
aadc [ck rst] [dck drst] clk_div_adc
aff dqb dck null drst dq dqb clk_div_dff
adac [dq dqb] [q qb] clk_div_dac
.model clk_div_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model clk_div_dff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model clk_div_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends clk_div
