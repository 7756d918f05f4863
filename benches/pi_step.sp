pi code steps across 31 to 32 and 63 to 0 with the clocks running

* SUPPLIES
vpi vdd_pi 0 {vdd}
vdsk vdd_dsk 0 {vdd}
vckb vdd_ckb 0 {vdd}
vdiv vdd_div 0 {vdd}

* PHASES, 800 MHz, 45 degrees apart
vph0 phs0 0 pulse(0 {vdd} 0p 40p 40p 585p 1250p)
vph1 phs1 0 pulse(0 {vdd} 156.25p 40p 40p 585p 1250p)
vph2 phs2 0 pulse(0 {vdd} 312.5p 40p 40p 585p 1250p)
vph3 phs3 0 pulse(0 {vdd} 468.75p 40p 40p 585p 1250p)
vph4 phs4 0 pulse(0 {vdd} 625p 40p 40p 585p 1250p)
vph5 phs5 0 pulse(0 {vdd} 781.25p 40p 40p 585p 1250p)
vph6 phs6 0 pulse(0 {vdd} 937.5p 40p 40p 585p 1250p)
vph7 phs7 0 pulse(0 {vdd} 1093.75p 40p 40p 585p 1250p)
rph0 phs0 ph0 100
rph1 phs1 ph1 100
rph2 phs2 ph2 100
rph3 phs3 ph3 100
rph4 phs4 ph4 100
rph5 phs5 ph5 100
rph6 phs6 ph6 100
rph7 phs7 ph7 100

* CODE AND RESET
* Only g5 moves. With g4 low the code toggles between 0 and 63, with g4 high
* between 31 and 32. Updates come every 10.15625 ns, so each one lands
* 156.25 ps later against ph0 than the one before.
vg0 gs0 0 0
vg1 gs1 0 0
vg2 gs2 0 0
vg3 gs3 0 0
vg4 gs4 0 0
vg5 gs5 0 pwl(0 0 6n 0 6.04n {vdd} 16.15625n {vdd} 16.19625n 0 26.3125n 0 26.3525n {vdd} 36.46875n {vdd} 36.50875n 0)
rg0 gs0 g0 1k
rg1 gs1 g1 1k
rg2 gs2 g2 1k
rg3 gs3 g3 1k
rg4 gs4 g4 1k
rg5 gs5 g5 1k
vrst rsts 0 pwl(0 {vdd} 100p {vdd} 140p 0)
rrst rsts rst 1k

* DATA CLOCK PATH
xpi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ se1 se1b se0 se0b so1 so1b so0 so0b ck_edge ck_data vdd_pi 0 pi
xpi_dec ck_edge ck_data g0 g1 g2 g3 g4 g5 rst le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ se1 se1b se0 se0b so1 so1b so0 so0b vdd_pi 0 pi_dec
xdsk_d ck_data 0 0 0 0 vdd_dsk ckd vdd_dsk 0 deskew
xbuf_d ckd y_d yb_d vdd_ckb 0 clk_buf
xdiv400 y_d rst ck400rx ck400rxb vdd_div 0 clk_div
xdiv200 ck400rx rst ck200rx ck200rxb vdd_div 0 clk_div
cy_d y_d 0 31f ; equivalent load, two samplers, two demux4, 60 um spine
cyb_d yb_d 0 31f ; equivalent load, two samplers, two demux4, 60 um spine
c400 ck400rx 0 9f ; equivalent load, four demux4 and wire
c200 ck200rx 0 10f ; equivalent load, four demux4, logic and wire

* EDGE CLOCK
* Only the input gate of the edge line loads ck_edge, so it stands in for the line.
ccke ck_edge 0 3f ; equivalent load, deskew input inverter 0.5u/1u

.csparam vsup={vdd}

.control
set num_threads=1

* Each tran opens a new plot, so the first pass hands its results on in
* shell variables.

* PASS AROUND 0 AND 63
tran 2p 48n 0 5p
let half = vsup/2
let t_from = 5n

* code updates seen at the pin
let above = v(g5) gt half
let count = length(above)
let moved = abs(above[1,count-1] - above[0,count-2])
let updates = mean(moved) * length(moved)

* ck_data period to period phase change
let worst = 0
let above = v(ck_data) gt half
let count = length(above)
let late = time[1,count-1] gt t_from
let edges = mean((above[1,count-1] - above[0,count-2] gt 0.5) * late) * (count - 1)
let k = 1
while k <= edges
  let t_edge = -1
  meas tran t_edge when v(ck_data)=$&half rise=$&k td=$&t_from
  if t_edge < 0
    echo "pi_step: ck_data edge $&k not found"
    quit 1
  end
  if k > 1
    let jump = abs(t_edge - t_last - 1250p) * 360 / 1250p
    if jump > worst
      let worst = jump
    end
  end
  let t_last = t_edge
  let k = k + 1
end

* ck200rx cycles against elapsed y_d periods
let slips = 0
let above = v(ck200rx) gt half
let count = length(above)
let late = time[1,count-1] gt t_from
let edges = mean((above[1,count-1] - above[0,count-2] gt 0.5) * late) * (count - 1)
let k = 1
while k <= edges
  let t_word = -1
  meas tran t_word when v(ck200rx)=$&half rise=$&k td=$&t_from
  if t_word < 0
    echo "pi_step: ck200rx edge $&k not found"
    quit 1
  end
  if k > 1
    let periods = floor((t_word - t_last) / 1250p + 0.5)
    let slips = slips + abs(periods - 4)
  end
  let t_last = t_word
  let k = k + 1
end

set updates_first = $&updates
set worst_first = $&worst
set slips_first = $&slips

* PASS AROUND 31 AND 32, FOUR PHASES LATER
alter vg4 = $&vsup
alter @vg5[pwl] = [ 0 0 6.625n 0 6.665n $&vsup 16.78125n $&vsup 16.82125n 0 26.9375n 0 26.9775n $&vsup 37.09375n $&vsup 37.13375n 0 ]
tran 2p 48n 0 5p
let half = vsup/2
let t_from = 5n

* code updates seen at the pin
let above = v(g5) gt half
let count = length(above)
let moved = abs(above[1,count-1] - above[0,count-2])
let updates = mean(moved) * length(moved)

* ck_data period to period phase change
let worst = 0
let above = v(ck_data) gt half
let count = length(above)
let late = time[1,count-1] gt t_from
let edges = mean((above[1,count-1] - above[0,count-2] gt 0.5) * late) * (count - 1)
let k = 1
while k <= edges
  let t_edge = -1
  meas tran t_edge when v(ck_data)=$&half rise=$&k td=$&t_from
  if t_edge < 0
    echo "pi_step: ck_data edge $&k not found"
    quit 1
  end
  if k > 1
    let jump = abs(t_edge - t_last - 1250p) * 360 / 1250p
    if jump > worst
      let worst = jump
    end
  end
  let t_last = t_edge
  let k = k + 1
end

* ck200rx cycles against elapsed y_d periods
let slips = 0
let above = v(ck200rx) gt half
let count = length(above)
let late = time[1,count-1] gt t_from
let edges = mean((above[1,count-1] - above[0,count-2] gt 0.5) * late) * (count - 1)
let k = 1
while k <= edges
  let t_word = -1
  meas tran t_word when v(ck200rx)=$&half rise=$&k td=$&t_from
  if t_word < 0
    echo "pi_step: ck200rx edge $&k not found"
    quit 1
  end
  if k > 1
    let periods = floor((t_word - t_last) / 1250p + 0.5)
    let slips = slips + abs(periods - 4)
  end
  let t_last = t_word
  let k = k + 1
end

* BOTH PASSES
let updates = updates + $updates_first
let slips = slips + $slips_first
if $worst_first > worst
  let worst = $worst_first
end
echo "slips = $&slips"
echo "max_jump_deg = $&worst"
echo "updates = $&updates"
quit 0
.endc

.end
