* behavioural stand-in, bench only
.subckt clk_buf a y yb vdd vss
aadc [a] [da] clk_buf_adc
abuf da dy clk_buf_buf
ainv da dyb clk_buf_inv
adac [dy dyb] [y yb] clk_buf_dac
.model clk_buf_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model clk_buf_buf d_buffer(rise_delay=30p fall_delay=30p)
.model clk_buf_inv d_inverter(rise_delay=30p fall_delay=30p)
.model clk_buf_dac dac_bridge(out_low=0 out_high=1.2 t_rise=25p t_fall=25p)
.ends clk_buf
