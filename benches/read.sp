altstrobe read lane, PRBS7 from the DRAM model through the channel to the demux words

* RUN SETUP
* python3 -m altstrobe.lane writes lane_run.spice into the run folder: the corner's
* models and cells, the codes through 1 kohm, the DRAM and aggressor patterns and
* the csparams stop_time, window_start and window_end.
.include lane_run.spice
.include ../cells/lane.spice
.include parts/chan3.spice
.include parts/dram_dq.spice
.include parts/phases.spice

* Trap with reltol 1e-3 overrides the sign-off's reltol 1e-4. At typ the read then cost
* 17% less, the sampling clock moved 0.2 ps and the eye 0.4 mUI, with the same bits.
* The operating point goes straight to source stepping, where the direct and gmin
* attempts ended after failing (same node voltages; 22 CPU s against about 100 in the
* DQS run). At ss, 1.14 V, -40 C source stepping failed on nodes that only off devices
* hold, so every node gets 10 Gohm to ground (rshunt), 0.1 nA a volt.
.options method=trap reltol=1e-3 noopiter gminsteps=0 rshunt=1e10

* SUPPLIES
vsupply vdd 0 {vdd}
vam_pi vdd vdd_pi dc 0
vam_dsk vdd vdd_dsk dc 0
vam_ckb vdd vdd_ckb dc 0
vam_smp vdd vdd_smp dc 0
vam_dmx vdd vdd_dmx dc 0
vam_div vdd vdd_div dc 0
vam_ref vdd vdd_ref dc 0
vam_trm vdd vdd_trm dc 0
vam_esd vdd vdd_esd dc 0
vam_phs vdd vdd_phs dc 0

* PHASES
* ph0 crosses mid-level rising at 320 ps, ph_k 156.25 ps after ph_(k-1). Each is tanh of
* a sine with the 20-80% time of a 40 ps edge: a pulse source's breakpoints set about
* half the time points of this deck.
bph0 ph0_src 0 v={vdd/2}*(1+tanh(11.5*(time < 7.5e-12 ? -1 : sin(5026548246*(time-3.2e-10)))))
bph1 ph1_src 0 v={vdd/2}*(1+tanh(11.5*(time < 1.6375e-10 ? -1 : sin(5026548246*(time-4.7625e-10)))))
bph2 ph2_src 0 v={vdd/2}*(1+tanh(11.5*(time < 3.2e-10 ? -1 : sin(5026548246*(time-6.325e-10)))))
bph3 ph3_src 0 v={vdd/2}*(1+tanh(11.5*(time < 4.7625e-10 ? -1 : sin(5026548246*(time-7.8875e-10)))))
bph4 ph4_src 0 v={vdd/2}*(1+tanh(11.5*(time < 6.325e-10 ? -1 : sin(5026548246*(time-9.45e-10)))))
bph5 ph5_src 0 v={vdd/2}*(1+tanh(11.5*(time < 7.8875e-10 ? -1 : sin(5026548246*(time-1.10125e-09)))))
bph6 ph6_src 0 v={vdd/2}*(1+tanh(11.5*(time < 9.45e-10 ? -1 : sin(5026548246*(time-1.2575e-09)))))
bph7 ph7_src 0 v={vdd/2}*(1+tanh(11.5*(time < 1.10125e-09 ? -1 : sin(5026548246*(time-1.41375e-09)))))
* The phases reach the PI through the bench's inverter chains, fed from vam_phs
* and charged to no block.
xphases ph0_src ph1_src ph2_src ph3_src ph4_src ph5_src ph6_src ph7_src
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_phs 0 phases

* RESETS
* The PI's code path and the receive dividers have their own reset pins, released together here as after
* power-up, each through its own 1 kohm.
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
rrst_pi rst_src rst_pi 1k
rrst_rx rst_src rst_rx 1k

* DRAM END
* DQ through the DRAM's 40 ohm, aggressors from bench sources of 40 ohm
xdram_dq dram_dq_src dram_dq vdd 0 dram_dq_read
ragl agl_src agl_far 40
ragr agr_src agr_far 40

* CHANNEL
xch_dq agl_near dq agr_near agl_far dram_dq agr_far 0 chan3

* NEIGHBOUR TERMINATIONS
* 120 ohm each way and the pad capacitance, as the neighbours' own PHY pads
ragl_up agl_near vdd 120
ragl_dn agl_near 0 120
cagl agl_near 0 200f
ragr_up agr_near vdd 120
ragr_dn agr_near 0 120
cagr agr_near 0 200f

* PAD IN TERMINATION
voe oe_src 0 dc 0
vodt odt_src 0 dc {vdd}
vdin din_src 0 dc 0
roe oe_src oe 1k
rodt odt_src odt 1k
rdin din_src din_idle 1k
xpad_dq din_idle oe odt dq vdd_trm vdd_esd 0 lane_pad

* PHY
xrx dq ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g1 g2 g3 g4 g5 rst_pi rst_rx dd0 dd1 dd2 dd3 dd4
+ va0 va1 va2 va3 va4 va5 vb0 vb1 vb2 vb3 vb4 vb5
+ ck_edge y_d yb_d ck400rx ck200rx vref_s r0 r1 r2 r3 r4 r5 r6 r7
+ vdd_pi vdd_dsk vdd_ckb vdd_smp vdd_dmx vdd_div vdd_ref vdd_esd 0 lane_rx

* DQS PATH LOADS
* The DQS path runs in benches/strobe.sp, so its input pins stay here as charge over
* swing at typ.
cl_ck_edge ck_edge 0 6f ; edge deskew input, 6.0 fF
cl_y_d y_d 0 2.8f ; demux4 ck800 pin, 2.8 fF
cl_yb_d yb_d 0 2.8f ; demux4 ck800 pin, 2.8 fF
cl_ck200rx ck200rx 0 6f ; two demux4 ck200 pins, 3.0 fF each
cl_vref_s vref_s 0 2f ; two sampler gates

* LOGIC LOADS
cl_ck200 ck200rx 0 2f ; gearbox flop input
cl_r0 r0 0 2f ; gearbox flop input
cl_r1 r1 0 2f ; gearbox flop input
cl_r2 r2 0 2f ; gearbox flop input
cl_r3 r3 0 2f ; gearbox flop input
cl_r4 r4 0 2f ; gearbox flop input
cl_r5 r5 0 2f ; gearbox flop input
cl_r6 r6 0 2f ; gearbox flop input
cl_r7 r7 0 2f ; gearbox flop input

.csparam vsup={vdd}

.control
save v(dq) v(xrx.xdq.dq_in) v(y_d) v(yb_d) v(ck200rx) v(xrx.vref_a) v(xrx.vref_b)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
+ i(vam_pi) i(vam_dsk) i(vam_ckb) i(vam_smp) i(vam_dmx) i(vam_div) i(vam_ref)
* Internal step capped at 20 ps. With pulse phases, against 10 ps at typ: same bits,
* sampling offset +1.6 ps, read eye +5 mUI, energy +0.1%. The smooth phases then put the
* clocks about 7 ps later in the DQS run, 3 ps of it from the sources themselves.
tran 1p $&stop_time 0 20p

* CHECKS
let half = vsup/2
let t_data = -1
let t_words = -1
let swing = -1
meas tran t_data when v(y_d)=$&half rise=4
meas tran t_words when v(ck200rx)=$&half rise=1
meas tran swing pp v(xrx.xdq.dq_in) from=$&window_start to=$&window_end
if (t_data < 0) | (t_data > window_start)
  echo "read: the data clock is not running before the window"
  quit 1
end
if (t_words < 0) | (t_words > window_start)
  echo "read: the word clock is not running before the window"
  quit 1
end
if swing < 0.2*vsup
  echo "read: DQ at the samplers swings $&swing V in the window"
  quit 1
end
echo "dq_swing_v = $&swing"

set wr_singlescale
set wr_vecnames
wrdata read.txt v(dq) v(xrx.xdq.dq_in) v(y_d) v(yb_d) v(ck200rx) v(xrx.vref_a) v(xrx.vref_b)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
+ i(vam_pi) i(vam_dsk) i(vam_ckb) i(vam_smp) i(vam_dmx) i(vam_div) i(vam_ref)
quit 0
.endc

.end
