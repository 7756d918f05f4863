pi alone, duty cycle of both outputs and supply power at codes 0, 4 and 44

* SUPPLIES
vpi vdd_pi 0 {vdd}
vdd vdd 0 {vdd}

* PHASES, 800 MHz, through the kit inverter chains
* Smooth sources as in benches/read.sp, ph0 rising through mid-level at 20 ps
.include $ROOT/benches/parts/phases.spice
bph0 phs0 0 v={vdd/2}*(1+tanh(11.5*(time < -2.925e-10 ? -1 : sin(5026548246*(time-2e-11)))))
bph1 phs1 0 v={vdd/2}*(1+tanh(11.5*(time < -1.3625e-10 ? -1 : sin(5026548246*(time-1.7625e-10)))))
bph2 phs2 0 v={vdd/2}*(1+tanh(11.5*(time < 2e-11 ? -1 : sin(5026548246*(time-3.325e-10)))))
bph3 phs3 0 v={vdd/2}*(1+tanh(11.5*(time < 1.7625e-10 ? -1 : sin(5026548246*(time-4.8875e-10)))))
bph4 phs4 0 v={vdd/2}*(1+tanh(11.5*(time < 3.325e-10 ? -1 : sin(5026548246*(time-6.45e-10)))))
bph5 phs5 0 v={vdd/2}*(1+tanh(11.5*(time < 4.8875e-10 ? -1 : sin(5026548246*(time-8.0125e-10)))))
bph6 phs6 0 v={vdd/2}*(1+tanh(11.5*(time < 6.45e-10 ? -1 : sin(5026548246*(time-9.575e-10)))))
bph7 phs7 0 v={vdd/2}*(1+tanh(11.5*(time < 8.0125e-10 ? -1 : sin(5026548246*(time-1.11375e-09)))))
xphases phs0 phs1 phs2 phs3 phs4 phs5 phs6 phs7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 phases

* WEIGHTS AND SELECTS
* Code 0 until 5 ns, code 4 until 8.75 ns, then code 44, as pi_dec's decoder gives
* them. The 1 kohm stands in for pi_dec's line drivers.
vle0 le0_src 0 pwl(0 {vdd} 4975p {vdd} 5025p 0)
vle1 le1_src 0 pwl(0 {vdd} 4975p {vdd} 5025p 0)
vle2 le2_src 0 pwl(0 {vdd} 4975p {vdd} 5025p 0)
vle3 le3_src 0 pwl(0 {vdd} 4975p {vdd} 5025p 0 8725p 0 8775p {vdd})
vle4 le4_src 0 {vdd}
vle5 le5_src 0 {vdd}
vle6 le6_src 0 {vdd}
vle7 le7_src 0 pwl(0 {vdd} 8725p {vdd} 8775p 0)
vld0 ld0_src 0 pwl(0 0 4975p 0 5025p {vdd})
vld1 ld1_src 0 pwl(0 0 4975p 0 5025p {vdd})
vld2 ld2_src 0 pwl(0 0 4975p 0 5025p {vdd})
vld3 ld3_src 0 pwl(0 0 4975p 0 5025p {vdd} 8725p {vdd} 8775p 0)
vld4 ld4_src 0 0
vld5 ld5_src 0 0
vld6 ld6_src 0 0
vld7 ld7_src 0 pwl(0 0 8725p 0 8775p {vdd})
vse1 se1_src 0 pwl(0 0 8725p 0 8775p {vdd})
vse1b se1b_src 0 pwl(0 {vdd} 8725p {vdd} 8775p 0)
vse0 se0_src 0 0
vse0b se0b_src 0 {vdd}
vso1 so1_src 0 pwl(0 0 8725p 0 8775p {vdd})
vso1b so1b_src 0 pwl(0 {vdd} 8725p {vdd} 8775p 0)
vso0 so0_src 0 pwl(0 0 8725p 0 8775p {vdd})
vso0b so0b_src 0 pwl(0 {vdd} 8725p {vdd} 8775p 0)
rle0 le0_src le0 1k
rle1 le1_src le1 1k
rle2 le2_src le2 1k
rle3 le3_src le3 1k
rle4 le4_src le4 1k
rle5 le5_src le5 1k
rle6 le6_src le6 1k
rle7 le7_src le7 1k
rld0 ld0_src ld0 1k
rld1 ld1_src ld1 1k
rld2 ld2_src ld2 1k
rld3 ld3_src ld3 1k
rld4 ld4_src ld4 1k
rld5 ld5_src ld5 1k
rld6 ld6_src ld6 1k
rld7 ld7_src ld7 1k
rse1 se1_src se1 1k
rse1b se1b_src se1b 1k
rse0 se0_src se0 1k
rse0b se0b_src se0b 1k
rso1 so1_src so1 1k
rso1b so1b_src so1b 1k
rso0 so0_src so0 1k
rso0b so0b_src so0b 1k

* PI
xpi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ se1 se1b se0 se0b so1 so1b so0 so0b ck_edge ck_data vdd_pi 0 pi
cload_e ck_edge 0 4.5f ; equivalent load, deskew input and wire
cload_d ck_data 0 4.5f ; equivalent load, deskew input and wire

.csparam vsup={vdd}

.control
set num_threads=1
* Step capped at 10 ps. With the smooth phases, against a 5 ps cap and pulse phases at
* typ, the worst duty read 50.555 against 50.559% (extracted PI), 23 CPU s against 66.
tran 2p 12.5n 0 10p
let half = vsup / 2

* Each code is read on the falling edge 2 ns before the next change and the
* rising edge after it, so the pair lies wholly inside the code's hold.
let worst_e = 50
let worst_d = 50
let t_next = 5n
foreach code 0 4 44
  let t_from = t_next - 2n
  let t_fall = -1
  let t_rise = -1
  meas tran t_fall when v(ck_edge)=$&half fall=1 td=$&t_from
  meas tran t_rise when v(ck_edge)=$&half rise=1 td=$&t_fall
  if t_fall < 0 or t_rise < t_fall or t_rise > t_next
    echo "pi_core: ck_edge edges of code $code not found"
    quit 1
  end
  let duty = 100 * (1 - (t_rise - t_fall) / 1250p)
  echo "duty_edge_code_$code = $&duty"
  if abs(duty - 50) > abs(worst_e - 50)
    let worst_e = duty
  end
  let t_fall = -1
  let t_rise = -1
  meas tran t_fall when v(ck_data)=$&half fall=1 td=$&t_from
  meas tran t_rise when v(ck_data)=$&half rise=1 td=$&t_fall
  if t_fall < 0 or t_rise < t_fall or t_rise > t_next
    echo "pi_core: ck_data edges of code $code not found"
    quit 1
  end
  let duty = 100 * (1 - (t_rise - t_fall) / 1250p)
  echo "duty_data_code_$code = $&duty"
  if abs(duty - 50) > abs(worst_d - 50)
    let worst_d = duty
  end
  let t_next = t_next + 3.75n
end
let worst = worst_e
if abs(worst_d - 50) > abs(worst_e - 50)
  let worst = worst_d
end
echo "duty_edge_pct = $&worst_e"
echo "duty_data_pct = $&worst_d"
echo "duty_worst_pct = $&worst"

* SUPPLY POWER
let ipi = 1
meas tran ipi avg i(vpi) from=1n to=12.5n
if ipi >= 0
  echo "pi_core: no supply current"
  quit 1
end
let power = -ipi * vsup * 1e6
echo "power_uw = $&power"
quit 0
.endc

.end
