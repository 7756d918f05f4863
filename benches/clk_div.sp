clk_div at 800 MHz with reset

* SUPPLY AND SOURCES
vsup vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 200p 40p 40p 585p 1250p)
rck ck_src ck 100
vrst rst_src 0 pwl(0 {vdd} 2000p {vdd} 2040p 0 12000p 0 12040p {vdd} 14000p {vdd} 14040p 0)
rrst rst_src rst 1k

* DIVIDER UNDER TEST AND ITS LOADS
xdut ck rst q qb vdd 0 clk_div
xnext q rst q2 qb2 vdd 0 clk_div
cload_q q 0 10f ; equivalent load, ser4 or demux4 clock pins
cload_qb qb 0 10f ; equivalent load, ser4 or demux4 clock pins
cload_q2 q2 0 10f
cload_qb2 qb2 0 10f

.tran 1p 17n 0 5p

.control
set num_threads=1
run
let vsup_avg = -1
let t_qrise = -1
let t_ckrise = -1
let t_qfall = -1
let t_qrise2 = -1
let t_qbfall = -1
let t_q2rise = -1
let q_max_first = -1000
let q_max_second = -1000
let q2_max_second = -1000
let t_first = -1

* A failed meas keeps the value set here, so every one is checked below.
meas tran vsup_avg avg v(vdd) from=1n to=2n
if vsup_avg < 0
  echo "clk_div: supply measurement failed"
  quit 1
end
let half = vsup_avg / 2

* STEADY STATE
meas tran t_qrise when v(q)=$&half rise=1 td=6n
let t_ck_from = t_qrise - 400p
meas tran t_ckrise when v(ck)=$&half rise=1 td=$&t_ck_from
meas tran t_qfall when v(q)=$&half fall=1 td=$&t_qrise
meas tran t_qrise2 when v(q)=$&half rise=1 td=$&t_qfall
meas tran t_qbfall when v(qb)=$&half fall=1 td=$&t_ck_from
meas tran t_q2rise when v(q2)=$&half rise=1 td=6n
if (t_qrise < 0) | (t_ckrise < 0) | (t_qfall < 0) | (t_qrise2 < 0) | (t_qbfall < 0) | (t_q2rise < 0)
  echo "clk_div: steady-state measurement failed"
  quit 1
end
let div_delay = (t_qrise - t_ckrise) * 1e12
let q_duty = 100 * (t_qfall - t_qrise) / (t_qrise2 - t_qrise)
let skew = abs(t_qbfall - t_qrise) * 1e12
let q_period = (t_qrise2 - t_qrise) * 1e12

* RESET
* q must stay low through both reset pulses, and after the first release it
* must rise on the first ck edge (2.7 ns) and not before.
meas tran q_max_first max v(q) from=300p to=2000p
meas tran q_max_second max v(q) from=12500p to=14000p
meas tran q2_max_second max v(q2) from=12500p to=14000p
meas tran t_first when v(q)=$&half rise=1 td=2040p
if (q_max_first < -999) | (q_max_second < -999) | (q2_max_second < -999) | (t_first < 0)
  echo "clk_div: reset measurement failed"
  quit 1
end
let reset_ok = 0
if q_max_first < 0.2 * vsup_avg
  if q_max_second < 0.2 * vsup_avg
    if q2_max_second < 0.2 * vsup_avg
      if t_first > 2.7n
        if t_first < 3.2n
          let reset_ok = 1
        end
      end
    end
  end
end

echo "div_delay_ps = $&div_delay"
echo "q_duty_pct = $&q_duty"
echo "q_qb_skew_ps = $&skew"
echo "q_period_ps = $&q_period"
echo "reset_ok = $&reset_ok"
quit 0
.endc
.end
