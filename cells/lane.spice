* WRITE SERIALISER
* word bit 2k goes to ser_a d_k and bit 2k+1 to ser_b d_k, so the word leaves in order
.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck800 rst din vdd_tx vss
xdiv400 ck800 rst ck400 ck400b vdd_tx vss clk_div
xdiv200 ck400 rst ck200 ck200b vdd_tx vss clk_div
xser_a d0 d2 d4 d6 ck200 ck400 qa vdd_tx vss ser4
xser_b d1 d3 d5 d7 ck200 ck400 qb vdd_tx vss ser4
xmux qa qb ck800 din vdd_tx vss mux2
cw_ck800 ck800 vss 3f ; est wire
.ends lane_tx

* PAD, DRIVER AND TERMINATION
.subckt lane_pad din oe odt pad vdd_drv vdd_esd vss
xdrv din oe odt pad vdd_drv vss dq_drv
xesd pad vdd_esd vss pad_esd
.ends lane_pad

* DATA CLOCK
.subckt lane_clocks ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g1 g2 g3 g4 g5 rst
+ dd0 dd1 dd2 dd3 dd4 ck_edge y_d yb_d vdd_pi vdd_dsk vdd_ckb vss
xpi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ se1 se1b se0 se0b so1 so1b so0 so0b ck_edge ck_data vdd_pi vss pi
xpi_dec ck_edge ck_data g0 g1 g2 g3 g4 g5 rst le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ se1 se1b se0 se0b so1 so1b so0 so0b vdd_pi vss pi_dec
xdsk_d ck_data dd0 dd1 dd2 dd3 dd4 ckd vdd_dsk vss deskew
xbuf_d ckd y_d yb_d vdd_ckb vss clk_buf
cw_y_d y_d vss 6f ; est wire, data clock spine 60 um
cw_yb_d yb_d vss 6f ; est wire, data clock spine 60 um
.ends lane_clocks

* EDGE CLOCK
.subckt lane_edge_clock ck_edge de0 de1 de2 de3 de4 y_e yb_e vdd_dsk vdd_ckb vss
xdsk_e ck_edge de0 de1 de2 de3 de4 cke vdd_dsk vss deskew
xbuf_e cke y_e yb_e vdd_ckb vss clk_buf
cw_y_e y_e vss 3f ; est wire
cw_yb_e yb_e vss 3f ; est wire
.ends lane_edge_clock

* WORD CLOCKS
.subckt lane_word_clocks y_d rst ck400rx ck200rx vdd_div vss
xdiv400 y_d rst ck400rx ck400rxb vdd_div vss clk_div
xdiv200 ck400rx rst ck200rx ck200rxb vdd_div vss clk_div
cw_ck400 ck400rx vss 4f ; est wire, four demux4
cw_ck200 ck200rx vss 5f ; est wire, four demux4 and logic
.ends lane_word_clocks

* DQ CAPTURE
* The sampler gates reach the pad through the secondary ESD stage, whose clamps sit on
* vdd_esd with the pad's own diodes.
.subckt lane_dq dq vref_a vref_b y_d yb_d ck400rx ck200rx r0 r1 r2 r3 r4 r5 r6 r7 vdd_smp vdd_dmx vdd_esd vss
cw_dq dq vss 5f ; est wire, pad to samplers 50 um
xesd2 dq dq_in vdd_esd vss esd_secondary
xs_r dq_in vref_a y_d sq_r sqb_r vdd_smp vss sampler
xs_f dq_in vref_b yb_d sq_f sqb_f vdd_smp vss sampler
xdmx_r sq_r yb_d ck400rx ck200rx r0 r2 r4 r6 vdd_dmx vss demux4
xdmx_f sq_f y_d ck400rx ck200rx r1 r3 r5 r7 vdd_dmx vss demux4
.ends lane_dq

* DQS CAPTURE
* The DQS samplers fire a quarter period ahead, so their demuxes take the opposite data clock.
.subckt lane_dqs dqs vref_s y_e yb_e y_d yb_d ck400rx ck200rx e0 e1 e2 e3 e4 e5 e6 e7 vdd_smp vdd_dmx vdd_esd vss
cw_dqs dqs vss 3f ; est wire
xesd2 dqs dqs_in vdd_esd vss esd_secondary
xs_er dqs_in vref_s y_e eq_r eqb_r vdd_smp vss sampler
xs_ef dqs_in vref_s yb_e eq_f eqb_f vdd_smp vss sampler
xdmx_er eq_r y_d ck400rx ck200rx e0 e2 e4 e6 vdd_dmx vss demux4
xdmx_ef eq_f yb_d ck400rx ck200rx e1 e3 e5 e7 vdd_dmx vss demux4
.ends lane_dqs

* READ DATA PATH
* Everything that carries DQ from the pad to the words, with the PI, the reference
* DAC and the word clocks. The DQS path hangs on ck_edge, y_d, yb_d, ck400rx,
* ck200rx and vref_s. rst_pi resets the PI's code path and rst_rx the receive
* dividers, because the logic resets the dividers alone (rx_reset) in the first
* training after reset while the PI keeps its code.
.subckt lane_rx dq ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g1 g2 g3 g4 g5 rst_pi rst_rx dd0 dd1 dd2 dd3 dd4
+ va0 va1 va2 va3 va4 va5 vb0 vb1 vb2 vb3 vb4 vb5
+ ck_edge y_d yb_d ck400rx ck200rx vref_s r0 r1 r2 r3 r4 r5 r6 r7
+ vdd_pi vdd_dsk vdd_ckb vdd_smp vdd_dmx vdd_div vdd_ref vdd_esd vss
xclk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g1 g2 g3 g4 g5 rst_pi dd0 dd1 dd2 dd3 dd4
+ ck_edge y_d yb_d vdd_pi vdd_dsk vdd_ckb vss lane_clocks
xref va0 va1 va2 va3 va4 va5 vb0 vb1 vb2 vb3 vb4 vb5 vref_a vref_b vref_s vdd_ref vss vref_dac
xwords y_d rst_rx ck400rx ck200rx vdd_div vss lane_word_clocks
xdq dq vref_a vref_b y_d yb_d ck400rx ck200rx r0 r1 r2 r3 r4 r5 r6 r7 vdd_smp vdd_dmx vdd_esd vss lane_dq
.ends lane_rx
