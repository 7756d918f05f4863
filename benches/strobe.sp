altstrobe DQS path, the strobe from the DRAM model through its channel to the vote words

* RUN SETUP
* python3 -m altstrobe.lane writes lane_run.spice into the run folder: the corner's
* models and cells, the codes through 1 kohm, the DQS pattern and the csparams
* stop_time, window_start and window_end.
.include lane_run.spice
.include ../cells/lane.spice
.include parts/chan3.spice
.include parts/dram_dq.spice
.include parts/phases.spice

* Same options as benches/read.sp, whose energy this run completes.
.options method=trap reltol=1e-3 noopiter gminsteps=0 rshunt=1e10

* SUPPLIES
* vam_base feeds the blocks that benches/read.sp already charges.
vsupply vdd 0 {vdd}
vam_base vdd vdd_base dc 0
vam_dsk vdd vdd_dsk dc 0
vam_ckb vdd vdd_ckb dc 0
vam_smp vdd vdd_smp dc 0
vam_dmx vdd vdd_dmx dc 0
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
* DQS through the DRAM's 40 ohm, the neighbours of the DQS line quiet
xdram_dqs dram_dqs_src dram_dqs vdd 0 dram_dq_read
rqsl qsl_far 0 40
rqsr qsr_far 0 40

* CHANNEL
xch_dqs qsl_near dqs qsr_near qsl_far dram_dqs qsr_far 0 chan3

* NEIGHBOUR TERMINATIONS
* 120 ohm each way and the pad capacitance, as the neighbours' own PHY pads
rqsl_up qsl_near vdd 120
rqsl_dn qsl_near 0 120
cqsl qsl_near 0 200f
rqsr_up qsr_near vdd 120
rqsr_dn qsr_near 0 120
cqsr qsr_near 0 200f

* PAD IN TERMINATION
voe oe_src 0 dc 0
vodt odt_src 0 dc {vdd}
vdin din_src 0 dc 0
roe oe_src oe 1k
rodt odt_src odt 1k
rdin din_src din_idle 1k
xpad_dqs din_idle oe odt dqs vdd_trm vdd_esd 0 lane_pad

* CLOCKS, WORD CLOCKS AND REFERENCE
xclk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g1 g2 g3 g4 g5 rst_pi dd0 dd1 dd2 dd3 dd4
+ ck_edge y_d yb_d vdd_base vdd_base vdd_base 0 lane_clocks
xwords y_d rst_rx ck400rx ck200rx vdd_base 0 lane_word_clocks
xref va0 va1 va2 va3 va4 va5 vb0 vb1 vb2 vb3 vb4 vb5 vref_a vref_b vref_s vdd_base 0 vref_dac

* DQS PATH
xedge ck_edge de0 de1 de2 de3 de4 y_e yb_e vdd_dsk vdd_ckb 0 lane_edge_clock
xdqs dqs vref_s y_e yb_e y_d yb_d ck400rx ck200rx e0 e1 e2 e3 e4 e5 e6 e7 vdd_smp vdd_dmx vdd_esd 0 lane_dqs

* DQ PATH LOADS
* The DQ samplers and their demuxes run in benches/read.sp, so their pins stay here
* as charge over swing at typ.
cl_y_d y_d 0 18.3f ; sampler clock 15.5 fF and demux4 ck800 2.8 fF
cl_yb_d yb_d 0 18.3f ; sampler clock 15.5 fF and demux4 ck800 2.8 fF
cl_ck200rx ck200rx 0 6f ; two demux4 ck200 pins, 3.0 fF each
cl_vref_a vref_a 0 1f ; sampler gate
cl_vref_b vref_b 0 1f ; sampler gate

* LOGIC LOADS
cl_ck200 ck200rx 0 2f ; gearbox flop input
cl_e0 e0 0 2f ; gearbox flop input
cl_e1 e1 0 2f ; gearbox flop input
cl_e2 e2 0 2f ; gearbox flop input
cl_e3 e3 0 2f ; gearbox flop input
cl_e4 e4 0 2f ; gearbox flop input
cl_e5 e5 0 2f ; gearbox flop input
cl_e6 e6 0 2f ; gearbox flop input
cl_e7 e7 0 2f ; gearbox flop input

.csparam vsup={vdd}

.control
save v(dqs) v(xdqs.dqs_in) v(y_e) v(yb_e) v(ck200rx) v(vref_s)
+ v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
+ i(vam_dsk) i(vam_ckb) i(vam_smp) i(vam_dmx)
* Internal step capped at 20 ps, as in benches/read.sp.
tran 1p $&stop_time 0 20p

* CHECKS
let half = vsup/2
let t_edge = -1
let t_words = -1
let swing = -1
meas tran t_edge when v(y_e)=$&half rise=4
meas tran t_words when v(ck200rx)=$&half rise=1
meas tran swing pp v(xdqs.dqs_in) from=$&window_start to=$&window_end
if (t_edge < 0) | (t_edge > window_start)
  echo "strobe: the edge clock is not running before the window"
  quit 1
end
if (t_words < 0) | (t_words > window_start)
  echo "strobe: the word clock is not running before the window"
  quit 1
end
if swing < 0.2*vsup
  echo "strobe: DQS at the samplers swings $&swing V in the window"
  quit 1
end
echo "dqs_swing_v = $&swing"

set wr_singlescale
set wr_vecnames
wrdata strobe.txt v(dqs) v(xdqs.dqs_in) v(y_e) v(yb_e) v(ck200rx) v(vref_s)
+ v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
+ i(vam_dsk) i(vam_ckb) i(vam_smp) i(vam_dmx)
quit 0
.endc

.end
