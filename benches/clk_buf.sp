clk_buf, crossing skew, edges, duty cycle and power at 800 MHz

* SUPPLIES
* The buffer has its own supply so that its power is read alone.
vdd vdd 0 {vdd}
vckb vdd_ckb 0 {vdd}
vss vss 0 0

* CLOCK SOURCE
* The inverter matches the deskew output stage that drives the buffer in the lane.
vck src 0 pulse({vdd} 0 380p 40p 40p 585p 1250p)
rck src ckdrv 100
xmn_src a ckdrv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_src a ckdrv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_a a 0 2f ; est wire, 20 um M2 from the deskew line

* BUFFER
xdut a y yb vdd_ckb vss clk_buf

* LOADS
* y clocks a sampler, two demux4 and the first receive divider, yb a sampler and
* two demux4, as in the lane. The loads have their own supply.
vload vdd_load 0 {vdd}
vinp inp_src 0 0.65
vinn inn_src 0 0.6
rinp inp_src inp 1k
rinn inn_src inn 1k
rtie vss tie 1k
vrst rst_src 0 pulse(0 {vdd} 0 50p 50p 600p 100n)
rrst rst_src rst 1k

xsmp_y inp inn y q_y qb_y vdd_load vss sampler
xsmp_yb inp inn yb q_yb qb_yb vdd_load vss sampler
xdmx_y1 q_yb y tie tie d10 d11 d12 d13 vdd_load vss demux4
xdmx_y2 q_yb y tie tie d20 d21 d22 d23 vdd_load vss demux4
xdmx_yb1 q_y yb tie tie d30 d31 d32 d33 vdd_load vss demux4
xdmx_yb2 q_y yb tie tie d40 d41 d42 d43 vdd_load vss demux4
xdiv y rst ck400 ck400b vdd_load vss clk_div
cdiv_q ck400 0 6f ; equivalent load, second divider and four demux4 ck400 pins
cdiv_qb ck400b 0 2f ; equivalent load, wire only
cw_y y 0 6f ; est wire, data clock spine 60 um
cw_yb yb 0 6f ; est wire, data clock spine 60 um

.csparam vsup={vdd}

.control
set num_threads=1
save a y yb i(vckb)
tran 1p 8.9n 0 5p

let low = 0.2*vsup
let high = 0.8*vsup
let half = vsup/2
let y_rise = -1
let y_fall = -1
let t_y_rise = -1
let t_yb_fall = -1
let t_y_fall = -1
let t_yb_rise = -1
let t_y_next = -1
let t_start = -1
let charge = -1

* EDGES AND DUTY
* The fifth rising edge of y is measured, after the keepers have settled.
meas tran y_rise trig v(y) val=$&low rise=5 targ v(y) val=$&high rise=5
meas tran y_fall trig v(y) val=$&high fall=5 targ v(y) val=$&low fall=5
meas tran t_y_rise when v(y)=$&half rise=5
meas tran t_yb_fall when v(yb)=$&half fall=5
meas tran t_y_fall when v(y)=$&half fall=5
meas tran t_yb_rise when v(yb)=$&half rise=5
meas tran t_y_next when v(y)=$&half rise=6
if (y_rise < 0) | (y_fall < 0) | (t_y_rise < 0) | (t_yb_fall < 0) | (t_y_fall < 0) | (t_yb_rise < 0) | (t_y_next < t_y_rise)
  echo "clk_buf: measurement failed"
  quit 1
end

* POWER
* Four whole periods, from the second rising edge of y to the sixth.
meas tran t_start when v(y)=$&half rise=2
meas tran charge integ i(vckb) from=$&t_start to=$&t_y_next
let t_span = t_y_next - t_start
if (t_start < 0) | (t_span < 4900p) | (t_span > 5100p)
  echo "clk_buf: power window failed"
  quit 1
end
let power = -vsup*charge/t_span*1e6

let skew_rise = abs(t_y_rise - t_yb_fall)*1e12
let skew_fall = abs(t_y_fall - t_yb_rise)*1e12
let skew = skew_rise
if skew_fall > skew_rise
  let skew = skew_fall
end
let rise_ps = y_rise*1e12
let fall_ps = y_fall*1e12
let duty = 100*(t_y_fall - t_y_rise)/(t_y_next - t_y_rise)
let spacing = 100*(t_y_next - t_yb_rise)/(t_y_next - t_y_rise)
echo "y_yb_skew_ps = $&skew"
echo "y_rise_ps = $&rise_ps"
echo "y_fall_ps = $&fall_ps"
echo "y_duty_pct = $&duty"
echo "yb_to_y_pct = $&spacing"
echo "power_uw = $&power"
quit 0
.endc

.end
