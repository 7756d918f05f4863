vref_dac: tap voltages, step, DNL and sampler kickback

* SUPPLY
vdd vdd 0 {vdd}
vdac vdd_dac vdd 0

* CODES
* the value of vcode is split into bits, vref_a gets the code and vref_b its complement
vcode code 0 dc 0 pwl(0 40 1 40)
bca0 ca0 0 v = {vdd}*(floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.005))
bca1 ca1 0 v = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.005))
bca2 ca2 0 v = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.005))
bca3 ca3 0 v = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.005))
bca4 ca4 0 v = {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.005))
bca5 ca5 0 v = {vdd}*(floor(v(code)/32 + 0.01) - 2*floor(v(code)/64 + 0.005))
bcb0 cb0 0 v = {vdd} - v(ca0)
bcb1 cb1 0 v = {vdd} - v(ca1)
bcb2 cb2 0 v = {vdd} - v(ca2)
bcb3 cb3 0 v = {vdd} - v(ca3)
bcb4 cb4 0 v = {vdd} - v(ca4)
bcb5 cb5 0 v = {vdd} - v(ca5)
rca0 ca0 code_a0 1k
rca1 ca1 code_a1 1k
rca2 ca2 code_a2 1k
rca3 ca3 code_a3 1k
rca4 ca4 code_a4 1k
rca5 ca5 code_a5 1k
rcb0 cb0 code_b0 1k
rcb1 cb1 code_b1 1k
rcb2 cb2 code_b2 1k
rcb3 cb3 code_b3 1k
rcb4 cb4 code_b4 1k
rcb5 cb5 code_b5 1k

xdac code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_b0 code_b1 code_b2 code_b3 code_b4 code_b5
+ vref_a vref_b vref_s vdd_dac 0 vref_dac

* SAMPLER CLOCKS
* 800 MHz, 0 to vdd, 40 ps edges through 100 ohm, true and complement
vck ck_src 0 pulse(0 {vdd} 0 40p 40p 585p 1250p 10)
vckb ckb_src 0 pulse({vdd} 0 0 40p 40p 585p 1250p 10)
rck ck_src ck 100
rckb ckb_src ckb 100
rck_idle ck 0 1meg
rckb_idle ckb 0 1meg

* PAD SIGNALS
* DQ toggles 0.24 to 0.96 V every 625 ps with 80 ps edges through the 60 ohm termination,
* DQS is an 800 MHz square wave of the same swing
vdq dq_src 0 pulse(0.24 0.96 20p 80p 80p 545p 1250p 10)
vdqs dqs_src 0 pulse(0.24 0.96 330p 80p 80p 545p 1250p 10)
rdq dq_src dq 60
rdqs dqs_src dqs 60
rdq_idle dq 0 1meg
rdqs_idle dqs 0 1meg

* SAMPLERS
* q and qb carry 6 fF each, an equivalent demux4 load until that cell is in this bench
xs_r dq vref_a ck q_r qb_r vdd 0 sampler
xs_f dq vref_b ckb q_f qb_f vdd 0 sampler
xs_dqs_r dqs vref_s ck q_dr qb_dr vdd 0 sampler
xs_dqs_f dqs vref_s ckb q_df qb_df vdd 0 sampler
cq_r q_r 0 6f
cqb_r qb_r 0 6f
cq_f q_f 0 6f
cqb_f qb_f 0 6f
cq_dr q_dr 0 6f
cqb_dr qb_dr 0 6f
cq_df q_df 0 6f
cqb_df qb_df 0 6f

.control
set num_threads=1

* code sweep
dc vcode 0 63 1
let va = v(vref_a)
let vb = v(vref_b)
let vs = v(vref_s)[32]
let supply = -i(vdac)[32]
let vsup = v(vdd)[0]

let lo = 1000*va[0]
let hi = 1000*va[63]
let step = (hi - lo)/63
let dnl = 0
let mismatch = 1000*abs(va[0] - vb[63])
let k = 1
while k < 64
  let da = abs(1000*(va[k] - va[k-1])/step - 1)
  let db = abs(1000*(vb[k-1] - vb[k])/step - 1)
  if da > dnl
    let dnl = da
  end
  if db > dnl
    let dnl = db
  end
  let gap = 1000*abs(va[k] - vb[63-k])
  if gap > mismatch
    let mismatch = gap
  end
  let k = k + 1
end
let at31 = 1000*va[31]
let at32 = 1000*va[32]
let vs_mv = 1000*vs
let power = 1e6*supply*vsup
echo "vref_lo_mv = $&lo"
echo "vref_31_mv = $&at31"
echo "vref_32_mv = $&at32"
echo "vref_hi_mv = $&hi"
echo "step_mv = $&step"
echo "max_dnl_lsb = $&dnl"
echo "selector_mismatch_mv = $&mismatch"
echo "vref_s_mv = $&vs_mv"
echo "ladder_power_uw = $&power"

let lsb = step/1000
let v40 = va[40]
let b23 = vb[40]
let s23 = vs
set lsb_v = "$&lsb"
set a40 = "$&v40"
set b23 = "$&b23"
set s32 = "$&s23"
let half_step = lsb/2
let a63 = va[63]
let b63 = vb[63]
let b40 = vb[40]
set half_step = "$&half_step"
set final_full = ( "$&a63" "$&b63" )
set final_16 = ( "$&v40" "$&b40" )

* KICKBACK
* codes held at 40 (vref_a) and 23 (vref_b), samplers clocked, ripple read over the last 5 cycles
tran 5p 12n
meas tran a_max max v(vref_a) from=5n to=12n > /dev/null
meas tran a_min min v(vref_a) from=5n to=12n > /dev/null
meas tran b_max max v(vref_b) from=5n to=12n > /dev/null
meas tran b_min min v(vref_b) from=5n to=12n > /dev/null
meas tran s_max max v(vref_s) from=5n to=12n > /dev/null
meas tran s_min min v(vref_s) from=5n to=12n > /dev/null
let kick = 1000*(a_max - a_min)
let kick_b = 1000*(b_max - b_min)
let kick_s = 1000*(s_max - s_min)
let dev_a = max(abs(a_max - $a40), abs(a_min - $a40))
let dev_b = max(abs(b_max - $b23), abs(b_min - $b23))
let dev_s = max(abs(s_max - $s32), abs(s_min - $s32))
let dev = max(max(dev_a, dev_b), dev_s)/$lsb_v
echo "kick_mv = $&kick"
echo "kick_b_mv = $&kick_b"
echo "kick_s_mv = $&kick_s"
echo "kick_dev_lsb = $&dev"

* SETTLING
* Full-scale move (code_a 0 to 63, code_b 63 to 0), then the 16-code move across mid-rail
* that opens the trip search (code_a 24 to 40, code_b 39 to 23), samplers idle. Settled is
* the last crossing of the band of half a step around each output's DC value.
alter rck resistance = 1e12
alter rckb resistance = 1e12
alter rdq resistance = 1e12
alter rdqs resistance = 1e12
foreach move 0 1
  if $move eq 0
    alter @vcode[pwl] = [ 0 0 1n 0 1.04n 63 ]
    set final = ( $final_full )
  else
    alter @vcode[pwl] = [ 0 24 1n 24 1.04n 40 ]
    set final = ( $final_16 )
  end
  tran 10n 4u
  let settled = 0
  foreach output 1 2
    let target = $final[$output]
    let band_low = target - $half_step
    let band_high = target + $half_step
    let t_low = -1
    let t_high = -1
    if $output eq 1
      meas tran t_low when v(vref_a)=$&band_low cross=last
      meas tran t_high when v(vref_a)=$&band_high cross=last
    else
      meas tran t_low when v(vref_b)=$&band_low cross=last
      meas tran t_high when v(vref_b)=$&band_high cross=last
    end
    if (t_low < 0) & (t_high < 0)
      echo "vref_dac: output $output never crosses its band"
      quit 1
    end
    let settled = max(settled, max(t_low, t_high))
  end
  if settled > 3.5u
    echo "vref_dac: no settling within the run"
    quit 1
  end
  let settle = 1e9*(settled - 1n)
  if $move eq 0
    echo "settle_full_ns = $&settle"
  else
    echo "settle_16_ns = $&settle"
  end
end
quit 0
.endc
.end
