sampler: resolve time of 5 mV steps about the trip point over the reference span

* SUPPLIES
vdd vdd 0 {vdd}
vsamp vdds vdd 0
vdmx vddd vdd 0

* CLOCK BUFFER
vcksrc cksrc 0 pulse(0 {vdd} 1n 40p 40p 585p 1.25n)
rcksrc cksrc ckin 100
xbp1 ckm ckin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn1 ckm ckin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 ck ckm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn2 ck ckm 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp3 ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn3 ckb ck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFERENCE
* Each DAC output is held by 1.9 pF, so its deviation from vr is the kickback.
vref vr 0 dc 0.4
rref vr inn 1k
cref inn 0 1.9p
rref_other vr inn_other 1k
cref_other inn_other 0 1.9p
edev dev 0 inn vr 1

* PAD, VR PLUS THE TRIP OFFSET, THEN 5 MV ABOVE AT EVEN EDGES AND BELOW AT ODD EDGES
* The termination's 60 ohm feeds the pad, and both DQ samplers hang on the secondary clamp.
vdiff padsrc vr pulse(-5m 5m 0.55n 20p 20p 1.23n 2.5n)
rpad padsrc pad 60
xpad pad vdd 0 pad_esd
xsecondary pad inp vdd 0 esd_secondary
cw_inp inp 0 5f ; est wire, clamp to samplers 50 um
edevp devp 0 inp padsrc 1

* DEVICE UNDER TEST AND THE OTHER DQ SAMPLER
xdut inp inn ck q qb vdds 0 sampler
xother inp inn_other ckb q_other qb_other vdd 0 sampler
cq_other q_other 0 6f ; demux4 input
cqb_other qb_other 0 6f ; demux4 input

* FIRST DEMUX FLOP
* q drives only the demux's first shift flop, so that flop and its clock chain from demux4 stand
* in for the whole demux and its dividers, which took three quarters of the run time. Single
* resolve times moved by up to 5 ps at typical.
xc8d1 ckb c8d1 vddd 0 demux4_slowinv
xc8d2 c8d1 c8d2 vddd 0 demux4_slowinv
xc8b c8d2 c8b vddd 0 demux4_inv wn=0.5u wp=1u
xc8 c8b c8 vddd 0 demux4_inv wn=0.6u wp=1.2u
xs0 q c8 c8b s0 vddd 0 demux4_dff

.control
set num_threads=1
save vdd ck q qb dev devp i(vsamp)
set worst = 0
set errors = 0
set kick = 0
set kick_pad = 0
set power = 0
set names = ( low mid high )

* CASES
* Each reference first has its trip point found by bisection on the second decision of a
* run, and the 5 mV steps are then applied about it. The trip point moves by up to 22 mV
* with the reference because the samplers' kickback flows through the secondary clamp's
* resistor, and the Vref training removes it in the lane. Every transient starts from its
* own operating point.
let case = 0
while case < 3
  let index = case + 1
  if case eq 0
    alter vref dc = 0.4
  end
  if case eq 1
    alter vref dc = $half_supply
  end
  if case eq 2
    alter vref dc = 0.8
  end

  * TRIP POINT
  set trip = 0
  set span = 32m
  let probe = 0
  while probe < 6
    let span = $span / 2
    alter @vdiff[pulse] = [ $trip $trip 0.55n 20p 20p 1.23n 2.5n ]
    tran 5p 3.7n 0 5p
    let half = 0.5 * v(vdd)[0]
    set half_supply = "$&half"
    let t_edge = -1
    meas tran t_edge when v(ck)=$&half rise=2
    if t_edge < 0
      echo "sampler: no clock edge"
      quit 1
    end
    let t_settled = t_edge + 1200p
    meas tran q_settled find v(q) at=$&t_settled
    meas tran qb_settled find v(qb) at=$&t_settled
    if (q_settled > half) eq (qb_settled > half)
      echo "sampler: no decision while searching the trip point"
      quit 1
    end
    if q_settled > half
      let trip = $trip - span
    else
      let trip = $trip + span
    end
    set trip = "$&trip"
    set span = "$&span"
    let probe = probe + 1
  end
  let trip_mv = 1e3 * $trip
  echo "trip_$names[$&index]_mv = $&trip_mv"

  * STEPS ABOUT THE TRIP POINT
  let below = $trip - 5m
  let above = $trip + 5m
  alter @vdiff[pulse] = [ $&below $&above 0.55n 20p 20p 1.23n 2.5n ]
  tran 5p 7.6n 0 5p
  let half = 0.5 * v(vdd)[0]
  let delay = 0 * vector(5)
  let wrong = 0 * vector(5)
  let edge = 0
  while edge < 5
    let rise = edge + 1
    let t_edge = -1
    meas tran t_edge when v(ck)=$&half rise=$&rise
    if t_edge < 0
      echo "sampler: no clock edge $&rise"
      quit 1
    end
    let t_settled = t_edge + 1200p
    meas tran q_settled find v(q) at=$&t_settled
    meas tran qb_settled find v(qb) at=$&t_settled
    let expect = 1 - (edge - 2 * floor(edge / 2))
    if ((q_settled > half) ne expect) | ((qb_settled > half) eq expect)
      let wrong[edge] = 1
    else
      let t_q = -1
      let t_qb = -1
      meas tran t_q when v(q)=$&half cross=1 td=$&t_edge
      meas tran t_qb when v(qb)=$&half cross=1 td=$&t_edge
      if (t_q < 0) | (t_qb < 0) | (t_q > t_settled) | (t_qb > t_settled)
        let wrong[edge] = 1
      else
        let delay[edge] = 1e12 * max(t_q - t_edge, t_qb - t_edge)
      end
    end
    if edge eq 1
      let t_first = t_edge
    end
    let t_last = t_edge
    let edge = edge + 1
  end

  let up = max(delay[2], delay[4])
  let down = max(delay[1], delay[3])
  let missed = wrong[1] + wrong[2] + wrong[3] + wrong[4]
  let worst = max($worst, max(up, down))
  let errors = $errors + missed
  set worst = "$&worst"
  set errors = "$&errors"
  echo "resolve_$names[$&index]_up_ps = $&up"
  echo "resolve_$names[$&index]_down_ps = $&down"

  meas tran i_sampler avg i(vsamp) from=$&t_first to=$&t_last
  let power = $power - i_sampler * 2 * half * 1e6 / 3
  set power = "$&power"

  let t_to = t_last + 1n
  meas tran dev_max max v(dev) from=$&t_first to=$&t_to
  meas tran dev_min min v(dev) from=$&t_first to=$&t_to
  meas tran devp_max max v(devp) from=$&t_first to=$&t_to
  meas tran devp_min min v(devp) from=$&t_first to=$&t_to
  let kick = max($kick, 1e3 * max(dev_max, -dev_min))
  let kick_pad = max($kick_pad, 1e3 * max(devp_max, -devp_min))
  set kick = "$&kick"
  set kick_pad = "$&kick_pad"
  let case = case + 1
end

echo "resolve_ps = $worst"
echo "errors = $errors"
echo "power_uw = $power"
echo "kick_mv = $kick"
echo "kick_pad_mv = $kick_pad"
quit 0
.endc

.end
