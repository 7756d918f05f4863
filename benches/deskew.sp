deskew line and data clk_buf, delay and sampler clock duty over all 32 codes

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK SOURCE
* An inverter of the kit stands in for the PI's CML-to-CMOS converter, sized as
* its output stage. A 1/2 um stand-in made the line and clk_buf add 0.3 to 0.6%
* of duty at slow, against at most 0.2% from a 1/1.4 um one.
* ckin rises near 400 ps + n*1250 ps.
vck src 0 pulse({vdd} 0 380p 40p 40p 585p 1250p)
rck src ckdrv 100
xmn_src ckin ckdrv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_src ckin ckdrv vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* CODE INPUTS
* Code k is held from 1.75 ns + k*2.5 ns for two clock periods, and is measured on
* the falling edge and the rising edge that follow its first rising edge.
vc0 csrc0 0 pulse(0 {vdd} 4225p 50p 50p 2450p 5000p)
vc1 csrc1 0 pulse(0 {vdd} 6725p 50p 50p 4950p 10000p)
vc2 csrc2 0 pulse(0 {vdd} 11725p 50p 50p 9950p 20000p)
vc3 csrc3 0 pulse(0 {vdd} 21725p 50p 50p 19950p 40000p)
vc4 csrc4 0 pulse(0 {vdd} 41725p 50p 50p 39950p 80000p)
rc0 csrc0 code0 1k
rc1 csrc1 code1 1k
rc2 csrc2 code2 1k
rc3 csrc3 code3 1k
rc4 csrc4 code4 1k

* LINE AND CLOCK BUFFER
* Only deskew and clk_buf reach this bench, so the buffer drives equivalent loads.
xdut ckin code0 code1 code2 code3 code4 ckout vdd vss deskew
xbuf ckout y yb vdd vss clk_buf
cy y 0 30f ; equivalent load, sampler 15f, two demux4 10f, clk_div 5f
cyb yb 0 25f ; equivalent load, sampler 15f, two demux4 10f
cw_y y 0 6f ; est wire, data clock spine 60 um
cw_yb yb 0 6f ; est wire, data clock spine 60 um

.csparam vsup={vdd}

.control
set num_threads=1
save ckin ckout y yb
* Step capped at 10 ps: against 5 ps at typ, smallest step 12.22 against 12.25 ps,
* largest 13.48 against 13.30, range 396.9 against 397.3 ps; 121 CPU s against 187.
tran 2p 82.25n 0 10p

let half = vsup/2
let delay = vector(32)
let duty = vector(32)
let spacing = vector(32)
let in_duty = vector(32)
let code = 0
while code < 32
  let t_edge = 1900p + code*2500p
  let t_in_fall = -1
  let t_out_fall = -1
  let t_in_rise = -1
  let t_out_rise = -1
  let t_y_fall = -1
  let t_y_rise = -1
  let t_yb_rise = -1
  meas tran t_in_fall when v(ckin)=$&half fall=1 td=$&t_edge
  meas tran t_out_fall when v(ckout)=$&half fall=1 td=$&t_in_fall
  meas tran t_in_rise when v(ckin)=$&half rise=1 td=$&t_in_fall
  meas tran t_out_rise when v(ckout)=$&half rise=1 td=$&t_in_rise
  meas tran t_y_fall when v(y)=$&half fall=1 td=$&t_out_fall
  meas tran t_y_rise when v(y)=$&half rise=1 td=$&t_y_fall
  let t_yb_from = t_y_fall - 300p
  meas tran t_yb_rise when v(yb)=$&half rise=1 td=$&t_yb_from
  if (t_in_fall < 0) | (t_out_fall < 0) | (t_in_rise < 0) | (t_out_rise < 0) | (t_y_fall < 0) | (t_y_rise < 0) | (t_yb_rise < 0)
    echo "deskew: measurement failed at code $&code"
    quit 1
  end

  * An edge that leaves after the next code change would pair with the wrong
  * input edge, so the run stops instead.
  if t_out_rise > t_edge + 2350p
    echo "deskew: delay at code $&code runs past its window"
    quit 1
  end
  let delay[code] = (t_out_rise - t_in_rise)*1e12

  * The samplers fire on the rising edges of y and yb, so the figures are the
  * high time of y and the time from a yb rise to the next y rise.
  let duty[code] = 100 - 100*(t_y_rise - t_y_fall)/1250p
  let spacing[code] = 100*(t_y_rise - t_yb_rise)/1250p
  let in_duty[code] = 100 - 100*(t_in_rise - t_in_fall)/1250p
  let d = delay[code]
  let c = duty[code]
  let s = spacing[code]
  echo "code $&code delay_ps $&d y_duty_pct $&c yb_to_y_pct $&s"
  let code = code + 1
end

* FIGURES
let steps = delay[1,31] - delay[0,30]
let min_step = vecmin(steps)
let max_step = vecmax(steps)
let range = delay[31] - delay[0]
let range_ui = range/625
let duty_min = vecmin(duty)
let duty_max = vecmax(duty)
if vecmin(spacing) < duty_min
  let duty_min = vecmin(spacing)
end
if vecmax(spacing) > duty_max
  let duty_max = vecmax(spacing)
end
let duty_worst = duty_max
if 50 - duty_min > duty_max - 50
  let duty_worst = duty_min
end
let delay0 = delay[0]
echo "min_step_ps = $&min_step"
echo "max_step_ps = $&max_step"
echo "range_ui = $&range_ui"
echo "range_ps = $&range"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "duty_worst_pct = $&duty_worst"
let input_min = vecmin(in_duty)
let input_max = vecmax(in_duty)
echo "input_duty_min_pct = $&input_min"
echo "input_duty_max_pct = $&input_max"
echo "delay0_ps = $&delay0"
quit 0
.endc

.end
