* behavioural stand-in, bench only
* loads on the ck200 falling edge; slots after it, (ck200, ck400) = 01, 00, 11, 10, carry d0 to d3
.subckt ser4 d0 d1 d2 d3 ck200 ck400 q vdd vss
aadc [d0 d1 d2 d3 ck200 ck400] [x0 x1 x2 x3 s200 s400] ser4_adc
aff0 x0 n200 null null r0 null ser4_dff
aff1 x1 n200 null null r1 null ser4_dff
aff2 x2 n200 null null r2 null ser4_dff
aff3 x3 n200 null null r3 null ser4_dff
ainv200 s200 n200 ser4_inv
ainv400 s400 n400 ser4_inv
aslot0 [r0 n200 s400] t0 ser4_and
aslot1 [r1 n200 n400] t1 ser4_and
aslot2 [r2 s200 s400] t2 ser4_and
aslot3 [r3 s200 n400] t3 ser4_and
aor [t0 t1 t2 t3] dq ser4_or
adac [dq] [q] ser4_dac
.model ser4_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model ser4_dff d_dff(clk_delay=30p rise_delay=1p fall_delay=1p)
.model ser4_inv d_inverter(rise_delay=1p fall_delay=1p)
.model ser4_and d_and(rise_delay=10p fall_delay=10p)
.model ser4_or d_or(rise_delay=10p fall_delay=10p)
.model ser4_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends ser4
