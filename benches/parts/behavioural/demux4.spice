* behavioural stand-in, bench only
* shift on ck800, load the four newest bits on ck200, q0 the oldest
.subckt demux4 d ck800 ck400 ck200 q0 q1 q2 q3 vdd vss
aadc [d ck800 ck200] [dd dck8 dck2] demux4_adc
as0 dd dck8 null null s0 null demux4_dff
as1 s0 dck8 null null s1 null demux4_dff
as2 s1 dck8 null null s2 null demux4_dff
as3 s2 dck8 null null s3 null demux4_dff
ao0 s3 dck2 null null o0 null demux4_dff
ao1 s2 dck2 null null o1 null demux4_dff
ao2 s1 dck2 null null o2 null demux4_dff
ao3 s0 dck2 null null o3 null demux4_dff
adac [o0 o1 o2 o3] [q0 q1 q2 q3] demux4_dac
.model demux4_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model demux4_dff d_dff(clk_delay=30p rise_delay=1p fall_delay=1p)
.model demux4_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends demux4
