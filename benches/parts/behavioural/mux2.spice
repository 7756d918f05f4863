* behavioural stand-in, bench only
* both inputs are taken on the ck800 falling edge, a leaves while ck800 is low
.subckt mux2 a b ck800 q vdd vss
aadc [a b ck800] [da db dck] mux2_adc
ainv dck nck mux2_inv
affa da nck null null ra null mux2_dff
affb db nck null null rb null mux2_dff
asel_a [ra nck] ta mux2_and
asel_b [rb dck] tb mux2_and
aor [ta tb] dq mux2_or
adac [dq] [q] mux2_dac
.model mux2_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model mux2_inv d_inverter(rise_delay=1p fall_delay=1p)
.model mux2_dff d_dff(clk_delay=20p rise_delay=1p fall_delay=1p)
.model mux2_and d_and(rise_delay=10p fall_delay=10p)
.model mux2_or d_or(rise_delay=10p fall_delay=10p)
.model mux2_dac dac_bridge(out_low=0 out_high=1.2 t_rise=25p t_fall=25p)
.ends mux2
