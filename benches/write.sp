altstrobe write lane, PRBS7 words through the serialiser, driver and channel to the DRAM model

* RUN SETUP
* python3 -m altstrobe.lane writes lane_run.spice into the run folder: the corner's
* models and cells, the gearbox stand-in's word bits d0_src to d7_src, the aggressor
* patterns and the csparams stop_time, window_start and window_end. It also picks
* the solver: KLU, or Sparse when the operating point fails under KLU.
.include lane_run.spice
.include ../cells/lane.spice
.include parts/chan3.spice
.include parts/dram_dq.spice

* Same tolerances as benches/read.sp; the operating point takes about 4 CPU s here.
.options method=trap reltol=1e-3

* SUPPLIES
vsupply vdd 0 {vdd}
vam_tx vdd vdd_tx dc 0
vam_drv vdd vdd_drv dc 0
vam_esd vdd vdd_esd dc 0

* CLOCK AND RESET
vck800 ck800tx_src 0 pulse(0 {vdd} 300p 40p 40p 585p 1250p)
rck800 ck800tx_src ck800tx 100
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
rrst rst_src rst 1k

* DRIVER ON
voe oe_src 0 dc {vdd}
vodt odt_src 0 dc 0
roe oe_src oe 1k
rodt odt_src odt 1k

* GEARBOX STAND-IN
* Word n is held from 0.7 ns after the ck800tx edge that raises ck200tx for the n-th time.
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
rd6 d6_src d6 1k
rd7 d7_src d7 1k

* PHY
xtx d0 d1 d2 d3 d4 d5 d6 d7 ck800tx rst din vdd_tx 0 lane_tx
xpad din oe odt dq vdd_drv vdd_esd 0 lane_pad

* CHANNEL AND DRAM END
* the neighbours' drivers are bench sources of 40 ohm at the PHY end
ragl agl_src agl_near 40
ragr agr_src agr_near 40
xch agl_near dq agr_near agl_far dram agr_far 0 chan3
xdram dram vdd 0 dram_dq_write
xdram_agl agl_far vdd 0 dram_dq_write
xdram_agr agr_far vdd 0 dram_dq_write

.csparam vsup={vdd}

.control
save v(dram) v(din) v(xtx.ck200) i(vam_tx) i(vam_drv)
* Internal step capped at 20 ps, as in benches/read.sp.
tran 1p $&stop_time 0 20p

* CHECKS
let half = vsup/2
let t_words = -1
let swing = -1
meas tran t_words when v(xtx.ck200)=$&half rise=2
meas tran swing pp v(dram) from=$&window_start to=$&window_end
if (t_words < 0) | (t_words > window_start)
  echo "write: the word clock is not running before the window"
  quit 1
end
if swing < 0.2*vsup
  echo "write: the DRAM pad swings $&swing V in the window"
  quit 1
end
echo "dram_swing_v = $&swing"

set wr_singlescale
set wr_vecnames
wrdata write.txt v(dram) v(din) v(xtx.ck200) i(vam_tx) i(vam_drv)
quit 0
.endc

.end
