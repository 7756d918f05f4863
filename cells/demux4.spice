.subckt demux4 d ck800 ck400 ck200 q0 q1 q2 q3 vdd vss

* BIT CLOCK
* The shift clock is delayed about 120 ps. The word load follows the two dividers, some
* 450 ps after a y_d rising edge, and with this delay it lands 190 to 360 ps after the
* shift edge of a demux on y_d and well before that of a demux on yb_d, at every corner.
xc8d1 ck800 c8d1 vdd vss demux4_slowinv ; long channel for delay, light load on the sampler clock
xc8d2 c8d1 c8d2 vdd vss demux4_slowinv ; long channel for delay
xc8b c8d2 c8b vdd vss demux4_inv wn=0.5u wp=1u
xc8 c8b c8 vdd vss demux4_inv wn=0.6u wp=1.2u ; eight clock gates of the shift flops
cw_c8 c8 vss 2f ; est wire, 20 um along the shift flops
cw_c8b c8b vss 2f ; est wire, 20 um along the shift flops

* WORD CLOCK
xc2b ck200 c2b vdd vss demux4_inv wn=0.5u wp=1u
xc2 c2b c2 vdd vss demux4_inv wn=0.5u wp=1u ; eight clock gates of the word flops
cw_c2 c2 vss 2f ; est wire, 20 um along the word flops
cw_c2b c2b vss 2f ; est wire, 20 um along the word flops

* SHIFT REGISTER
* ck400 is not needed here and is left unconnected inside the cell.
xs0 d c8 c8b s0 vdd vss demux4_dff
xs1 s0 c8 c8b s1 vdd vss demux4_dff
xs2 s1 c8 c8b s2 vdd vss demux4_dff
xs3 s2 c8 c8b s3 vdd vss demux4_dff

* WORD REGISTER
* q0 holds the oldest bit
xq0 s3 c2 c2b q0 vdd vss demux4_dff wno=0.5u wpo=1u ; drives logic input and wire
xq1 s2 c2 c2b q1 vdd vss demux4_dff wno=0.5u wpo=1u ; drives logic input and wire
xq2 s1 c2 c2b q2 vdd vss demux4_dff wno=0.5u wpo=1u ; drives logic input and wire
xq3 s0 c2 c2b q3 vdd vss demux4_dff wno=0.5u wpo=1u ; drives logic input and wire
.ends demux4

* GATES
* Junction areas follow as=ad=w*0.34u, ps=pd=2*(w+0.34u) for every device.
.subckt demux4_inv a y vdd vss wn=0.3u wp=0.6u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends demux4_inv

.subckt demux4_slowinv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends demux4_slowinv

.subckt demux4_tg a y en enb vdd vss
xmn a en y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp a enb y vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends demux4_tg

.subckt demux4_keeper a y en enb vdd vss
xmp1 pu a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 y enb pu vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 y en pd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn1 pd a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends demux4_keeper

* FLIP-FLOP, RISING EDGE OF C
.subckt demux4_dff d c cb q vdd vss wno=0.3u wpo=0.6u
xtgm d m cb c vdd vss demux4_tg
xinvm m mb vdd vss demux4_inv
xkeepm mb m c cb vdd vss demux4_keeper
xtgs mb s c cb vdd vss demux4_tg
xinvs s q vdd vss demux4_inv wn={wno} wp={wpo}
xkeeps q s cb c vdd vss demux4_keeper
.ends demux4_dff
