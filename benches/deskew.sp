deskew line, delay and duty cycle over all 32 codes

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK SOURCE
* An inverter of the kit stands in for the PI's CML-to-CMOS converter.
* ckin rises near 400 ps + n*1250 ps.
vck src 0 pulse({vdd} 0 380p 40p 40p 585p 1250p)
rck src ckdrv 100
xmn_src ckin ckdrv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_src ckin ckdrv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CODE INPUTS
* Code k is held from 3 ns + k*2.5 ns for two clock periods, and is measured on
* the falling edge and the rising edge that follow its first rising edge.
vc0 csrc0 0 pulse(0 {vdd} 5475p 50p 50p 2450p 5000p)
vc1 csrc1 0 pulse(0 {vdd} 7975p 50p 50p 4950p 10000p)
vc2 csrc2 0 pulse(0 {vdd} 12975p 50p 50p 9950p 20000p)
vc3 csrc3 0 pulse(0 {vdd} 22975p 50p 50p 19950p 40000p)
vc4 csrc4 0 pulse(0 {vdd} 42975p 50p 50p 39950p 80000p)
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
save ckin ckout
* Step capped at 10 ps: against 5 ps at typ, smallest step 12.22 against 12.25 ps,
* largest 13.48 against 13.30, range 396.9 against 397.3 ps; 121 CPU s against 187.
tran 2p 83n 0 10p

let half = vsup/2
let delay = vector(32)
let duty = vector(32)
let code = 0
while code < 32
  let t_edge = 3150p + code*2500p
  let t_in_fall = -1
  let t_out_fall = -1
  let t_in_rise = -1
  let t_out_rise = -1
  meas tran t_in_fall when v(ckin)=$&half fall=1 td=$&t_edge
  meas tran t_out_fall when v(ckout)=$&half fall=1 td=$&t_in_fall
  meas tran t_in_rise when v(ckin)=$&half rise=1 td=$&t_in_fall
  meas tran t_out_rise when v(ckout)=$&half rise=1 td=$&t_in_rise
  if (t_in_fall < 0) | (t_out_fall < 0) | (t_in_rise < 0) | (t_out_rise < 0)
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
  let duty[code] = 100 - 100*(t_out_rise - t_out_fall)/1250p
  let d = delay[code]
  let c = duty[code]
  echo "code $&code delay_ps $&d duty_pct $&c"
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
let delay0 = delay[0]
echo "min_step_ps = $&min_step"
echo "max_step_ps = $&max_step"
echo "range_ui = $&range_ui"
echo "range_ps = $&range"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "delay0_ps = $&delay0"
quit 0
.endc

.end
