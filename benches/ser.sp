write serialiser chain, PRBS7 words into dq_drv

* SUPPLIES
vsup vdd 0 {vdd}
vtx vdd vdd_tx 0 ; ammeter for dividers, ser4 and mux2
vhalf vtt 0 {vdd/2}

* CLOCK AND RESET
vck ck_src 0 pulse(0 {vdd} 200p 40p 40p 585p 1250p)
rck ck_src ck800tx 100
cw_ck800 ck800tx 0 3f ; est wire
vrst rst_src 0 pwl(0 {vdd} 2000p {vdd} 2040p 0)
rrst rst_src rst 1k

* GEARBOX STAND-INS
* Six words of PRBS7 (x^7 + x^6 + 1, seed all ones), 48 bits in wire order.
* Words change at 3.2 ns + 5 ns * w, half a period away from the ck200tx
* falling edge that loads them.
va0 a0_src 0 pwl(0 0 3.2n 0 3.26n {vdd} 8.2n {vdd} 8.26n 0 13.2n 0 13.26n 0 18.2n 0 18.26n 0 23.2n 0 23.26n {vdd} 28.2n {vdd} 28.26n 0)
vb0 b0_src 0 pwl(0 0 3.2n 0 3.26n {vdd} 8.2n {vdd} 8.26n 0 13.2n 0 13.26n 0 18.2n 0 18.26n {vdd} 23.2n {vdd} 23.26n {vdd} 28.2n {vdd} 28.26n {vdd})
va1 a1_src 0 pwl(0 0 3.2n 0 3.26n {vdd} 8.2n {vdd} 8.26n 0 13.2n 0 13.26n 0 18.2n 0 18.26n 0 23.2n 0 23.26n {vdd} 28.2n {vdd} 28.26n 0)
vb1 b1_src 0 pwl(0 0 3.2n 0 3.26n {vdd} 8.2n {vdd} 8.26n 0 13.2n 0 13.26n {vdd} 18.2n {vdd} 18.26n {vdd} 23.2n {vdd} 23.26n 0 28.2n 0 28.26n {vdd})
va2 a2_src 0 pwl(0 0 3.2n 0 3.26n {vdd} 8.2n {vdd} 8.26n 0 13.2n 0 13.26n {vdd} 18.2n {vdd} 18.26n 0 23.2n 0 23.26n 0 28.2n 0 28.26n {vdd})
vb2 b2_src 0 pwl(0 0 3.2n 0 3.26n {vdd} 8.2n {vdd} 8.26n {vdd} 13.2n {vdd} 13.26n 0 18.2n 0 18.26n 0 23.2n 0 23.26n {vdd} 28.2n {vdd} 28.26n 0)
va3 a3_src 0 pwl(0 0 3.2n 0 3.26n {vdd} 8.2n {vdd} 8.26n 0 13.2n 0 13.26n 0 18.2n 0 18.26n 0 23.2n 0 23.26n 0 28.2n 0 28.26n 0)
vb3 b3_src 0 pwl(0 0 3.2n 0 3.26n 0 8.2n 0 8.26n 0 13.2n 0 13.26n 0 18.2n 0 18.26n {vdd} 23.2n {vdd} 23.26n 0 28.2n 0 28.26n {vdd})
ra0 a0_src a0 200
rb0 b0_src b0 200
ra1 a1_src a1 200
rb1 b1_src b1 200
ra2 a2_src a2 200
rb2 b2_src b2 200
ra3 a3_src a3 200
rb3 b3_src b3 200

* WRITE CHAIN
xtx1 ck800tx rst ck400tx ck400txb vdd_tx 0 clk_div
xtx2 ck400tx rst ck200tx ck200txb vdd_tx 0 clk_div
xser_a a0 a1 a2 a3 ck200tx ck400tx qa vdd_tx 0 ser4
xser_b b0 b1 b2 b3 ck200tx ck400tx qb vdd_tx 0 ser4
xmux qa qb ck800tx din vdd_tx 0 mux2

* DRIVER INTO A TERMINATED PAD
voe oe_src 0 {vdd}
roe oe_src oe 1k
vodt odt_src 0 0
rodt odt_src odt 1k
xdrv din oe odt pad vdd 0 dq_drv
rterm pad vtt 60
cpad pad 0 200f

.tran 1p 38.5n 0 5p

.control
set num_threads=1
run

* A failed meas keeps the value set here, so every one is checked.
let vsup_avg = -1
let t_din_edge = -1
let out_rise = -1
let out_fall = -1
let i_tx = -1
let t_ck800 = -1
let t_ck200 = -1
let t_qa = -1
let t_mux_clock = -1
let t_s02 = -1
let t_rank2 = -1
meas tran vsup_avg avg v(vdd) from=1n to=2n
let half = vsup_avg / 2
let lo = 0.2 * vsup_avg
let hi = 0.8 * vsup_avg

* UI PHASE
* Bit 0 of word 0 starts on the ck800 rising edge at 7.72 ns. Only the
* delay inside one UI is taken from din, so a slip of whole bits still counts.
meas tran t_din_edge when v(din)=$&half cross=1 td=7.72n
if (vsup_avg < 0) | (t_din_edge < 0)
  echo "ser: supply or first din edge not found"
  quit 1
end
let delay = t_din_edge - 7.72n
let phase = delay - 625p * floor(delay / 625p)
let t_first = 7.72n + phase + 312.5p

* EDGES AND CURRENT AT DIN
meas tran out_rise trig v(din) val=$&lo rise=1 td=$&t_first targ v(din) val=$&hi rise=1 td=$&t_first
meas tran out_fall trig v(din) val=$&hi fall=1 td=$&t_first targ v(din) val=$&lo fall=1 td=$&t_first
let t_last = t_first + 625p * 47
meas tran i_tx avg i(vtx) from=$&t_first to=$&t_last
if (out_rise < 0) | (out_fall < 0) | (i_tx < 0)
  echo "ser: din edges or supply current not measured"
  quit 1
end
let out_rise_ps = out_rise * 1e12
let out_fall_ps = out_fall * 1e12
let tx_current_ua = i_tx * 1e6
let out_phase_ps = phase * 1e12

* RETIMING MARGINS
* Every transition of qa and s02 sits a fixed delay after a clock edge, so one
* period near the end stands for all of them.
meas tran t_ck800 when v(ck800tx)=$&half rise=1 td=20n
meas tran t_ck200 when v(ck200tx)=$&half rise=1 td=$&t_ck800
meas tran t_qa when v(qa)=$&half cross=1 td=$&t_ck800
meas tran t_mux_clock when v(xmux.ckp)=$&half rise=1 td=$&t_ck800
meas tran t_s02 when v(xser_a.s02)=$&half cross=1 td=$&t_ck800
meas tran t_rank2 when v(xser_a.c400n)=$&half rise=1 td=$&t_s02
if (t_ck800 < 0) | (t_ck200 < 0) | (t_qa < 0) | (t_mux_clock < 0) | (t_s02 < 0) | (t_rank2 < 0)
  echo "ser: retiming edge not found"
  quit 1
end
let ck200_delay = (t_ck200 - t_ck800) - 1250p * floor((t_ck200 - t_ck800) / 1250p)
let qa_delay = (t_qa - t_ck800) - 1250p * floor((t_qa - t_ck800) / 1250p)
let mux_clock_delay = t_mux_clock - t_ck800
let ck200_delay_ps = ck200_delay * 1e12
let mux2_setup_ps = (1250p + mux_clock_delay - qa_delay) * 1e12
let mux2_hold_ps = (qa_delay - mux_clock_delay) * 1e12
let rank2_setup_ps = (t_rank2 - t_s02) * 1e12

echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "out_phase_ps = $&out_phase_ps"
echo "tx_current_ua = $&tx_current_ua"
echo "ck200_delay_ps = $&ck200_delay_ps"
echo "mux2_setup_ps = $&mux2_setup_ps"
echo "mux2_hold_ps = $&mux2_hold_ps"
echo "rank2_setup_ps = $&rank2_setup_ps"

* UI CENTRE CHECK
* A sample that cannot be read is not counted, so a broken check shows as a
* short bits_checked rather than as zero errors.
set first_centre = $&t_first
set threshold = $&half
linearize v(din)
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1
let bit_errors = 0
let bits_checked = 0
let index = 0
while index < length(expected)
  let level = 2
  let sample_point = floor(($first_centre + 625p * index - time[0]) / 1p + 0.5)
  let level = v(din)[sample_point] gt $threshold
  if level < 2
    let bits_checked = bits_checked + 1
    if level ne expected[index]
      let bit_errors = bit_errors + 1
    end
  end
  let index = index + 1
end

* EDGE SPREAD AT DIN
* Crossings inside the checked bits are folded into one UI around its edge,
* so their spread holds the jitter from duty cycle and the select phases.
let above = v(din) gt $threshold
let points = length(above)
let change = abs(above[1,points - 1] - above[0,points - 2])
let edge_time = time[1,points - 1]
let inside = (edge_time gt $first_centre) * (edge_time lt $first_centre + 625p * 47)
let folded = (edge_time - $first_centre) - 625p * floor((edge_time - $first_centre) / 625p)
let marked = change * inside
let out_jitter_ps = (vecmax(folded * marked - (1 - marked)) - vecmin(folded * marked + (1 - marked))) * 1e12

echo "bit_errors = $&bit_errors"
echo "bits_checked = $&bits_checked"
echo "out_jitter_ps = $&out_jitter_ps"
quit 0
.endc
.end
