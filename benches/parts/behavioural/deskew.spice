* behavioural stand-in, bench only
* binary-weighted delays of 8 ps a code after a 60 ps base
.subckt deskew ckin code0 code1 code2 code3 code4 ckout vdd vss
aadc [ckin code0 code1 code2 code3 code4] [c0 k0 k1 k2 k3 k4] deskew_adc
abase c0 m0 deskew_base
ad0 m0 w0 deskew_8p
an0 k0 nk0 deskew_inv
ax0 [m0 nk0] x0 deskew_and
ay0 [w0 k0] y0 deskew_and
ao0 [x0 y0] m1 deskew_or
ad1 m1 w1 deskew_16p
an1 k1 nk1 deskew_inv
ax1 [m1 nk1] x1 deskew_and
ay1 [w1 k1] y1 deskew_and
ao1 [x1 y1] m2 deskew_or
ad2 m2 w2 deskew_32p
an2 k2 nk2 deskew_inv
ax2 [m2 nk2] x2 deskew_and
ay2 [w2 k2] y2 deskew_and
ao2 [x2 y2] m3 deskew_or
ad3 m3 w3 deskew_64p
an3 k3 nk3 deskew_inv
ax3 [m3 nk3] x3 deskew_and
ay3 [w3 k3] y3 deskew_and
ao3 [x3 y3] m4 deskew_or
ad4 m4 w4 deskew_128p
an4 k4 nk4 deskew_inv
ax4 [m4 nk4] x4 deskew_and
ay4 [w4 k4] y4 deskew_and
ao4 [x4 y4] m5 deskew_or
adac [m5] [ckout] deskew_dac
.model deskew_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model deskew_base d_buffer(rise_delay=60p fall_delay=60p)
.model deskew_8p d_buffer(rise_delay=8p fall_delay=8p)
.model deskew_16p d_buffer(rise_delay=16p fall_delay=16p)
.model deskew_32p d_buffer(rise_delay=32p fall_delay=32p)
.model deskew_64p d_buffer(rise_delay=64p fall_delay=64p)
.model deskew_128p d_buffer(rise_delay=128p fall_delay=128p)
.model deskew_inv d_inverter(rise_delay=1p fall_delay=1p)
.model deskew_and d_and(rise_delay=1p fall_delay=1p)
.model deskew_or d_or(rise_delay=1p fall_delay=1p)
.model deskew_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends deskew
