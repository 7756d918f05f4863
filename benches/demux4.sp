demux4 word capture behind a sampler pair, PRBS7 at 1.6 Gb/s

* SUPPLIES
vdd vdd 0 {vdd}
vdmx vddd vdd 0
vsmp vdds vdd 0
vdiv vddv vdd 0

* DATA CLOCKS, Y AND YB
vysrc ysrc 0 pulse(0 {vdd} 2n 40p 40p 585p 1.25n)
vybsrc ybsrc 0 pulse(0 {vdd} 2.625n 40p 40p 585p 1.25n)
rysrc ysrc yin 100
rybsrc ybsrc ybin 100
xyp1 ym yin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xyn1 ym yin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xyp2 y ym vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xyn2 y ym 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xybp1 ybm ybin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xybn1 ybm ybin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xybp2 yb ybm vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xybn2 yb ybm 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
cw_y y 0 6f ; est wire, data clock spine 60 um
cw_yb yb 0 6f ; est wire, data clock spine 60 um

* PAD DATA
* PRBS7 from seed 1111111, bit n centred on a y rising edge for even n and on a yb rising edge for odd n
* 11111110 00000100 00011000 01010001 11100100 01011001 11010100 11111010 00011100 01001001
vpad padsrc 0 pwl(0n 0.675 6.0825n 0.675 6.1225n 0.525 9.8325n 0.525 9.8725n 0.675 10.4575n 0.675 10.4975n 0.525
+ 13.5825n 0.525 13.6225n 0.675 14.8325n 0.675 14.8725n 0.525 17.3325n 0.525 17.3725n 0.675
+ 17.9575n 0.675 17.9975n 0.525 18.5825n 0.525 18.6225n 0.675 19.2075n 0.675 19.2475n 0.525
+ 21.0825n 0.525 21.1225n 0.675 23.5825n 0.675 23.6225n 0.525 24.8325n 0.525 24.8725n 0.675
+ 25.4575n 0.675 25.4975n 0.525 27.3325n 0.525 27.3725n 0.675 27.9575n 0.675 27.9975n 0.525
+ 28.5825n 0.525 28.6225n 0.675 29.8325n 0.675 29.8725n 0.525 31.0825n 0.525 31.1225n 0.675
+ 32.9575n 0.675 32.9975n 0.525 33.5825n 0.525 33.6225n 0.675 34.2075n 0.675 34.2475n 0.525
+ 34.8325n 0.525 34.8725n 0.675 35.4575n 0.675 35.4975n 0.525 36.7075n 0.525 36.7475n 0.675
+ 39.8325n 0.675 39.8725n 0.525 40.4575n 0.525 40.4975n 0.675 41.0825n 0.675 41.1225n 0.525
+ 43.5825n 0.525 43.6225n 0.675 45.4575n 0.675 45.4975n 0.525 47.3325n 0.525 47.3725n 0.675
+ 47.9575n 0.675 47.9975n 0.525 49.2075n 0.525 49.2475n 0.675 49.8325n 0.675 49.8725n 0.525)
rpad padsrc dq 50
cpad dq 0 200f ; pad equivalent
vref vrsrc 0 0.6
rref vrsrc vref 1k
cref vref 0 200f ; DAC output equivalent

* SAMPLERS
xs_r dq vref y sq_r sqb_r vdds 0 sampler
xs_f dq vref yb sq_f sqb_f vdds 0 sampler

* WORD CLOCKS
vrstsrc rstsrc 0 pwl(0 {vdd} 1.5n {vdd} 1.54n 0)
rrst rstsrc rst 1k
xdiv400 y rst ck400 ck400b vddv 0 clk_div
xdiv200 ck400 rst ck200 ck200b vddv 0 clk_div
cw_ck400 ck400 0 4f ; est wire, four demux4
cw_ck200 ck200 0 5f ; est wire, four demux4 and logic

* DEVICES UNDER TEST
xdmx_r sq_r yb ck400 ck200 r0 r2 r4 r6 vddd 0 demux4
xdmx_f sq_f y ck400 ck200 r1 r3 r5 r7 vddd 0 demux4
cr0 r0 0 5f ; equivalent of a logic input and wire
cr1 r1 0 5f ; equivalent of a logic input and wire
cr2 r2 0 5f ; equivalent of a logic input and wire
cr3 r3 0 5f ; equivalent of a logic input and wire
cr4 r4 0 5f ; equivalent of a logic input and wire
cr5 r5 0 5f ; equivalent of a logic input and wire
cr6 r6 0 5f ; equivalent of a logic input and wire
cr7 r7 0 5f ; equivalent of a logic input and wire

.control
set num_threads=1
tran 2p 48n 0 5p

let half = 0.5 * v(vdd)[0]
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
+ 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1

* WORD CHECK
* The first ck200 rising edge comes on the first y edge after reset and loads no data.
* Word m is loaded on rising edge m + 1 and holds bits 8(m-1) to 8m-1, r0 first.
let errors = 0
let latest = 0
let earliest = 5n
let word = 1
while word le 8
  let rise = word + 1
  let tload = -1
  meas tran tload when v(ck200)=$&half rise=$&rise
  if tload < 0
    echo "demux4: ck200 edge $&rise not found"
    quit 1
  end
  let tread = tload + 2.5n
  let tprev = tload - 0.1n
  let bit = 0
  while bit lt 8
    let expect = bits[8 * (word - 1) + bit]
    let vnow = -1000
    let vprev = -1000
    meas tran vnow find v(r$&bit) at=$&tread
    meas tran vprev find v(r$&bit) at=$&tprev
    if (vnow < -999) | (vprev < -999)
      echo "demux4: r$&bit not read in word $&word"
      quit 1
    end
    let got = vnow gt half
    if got ne expect
      let errors = errors + 1
    end
    if got ne (vprev gt half)
      let tchange = -1
      meas tran tchange when v(r$&bit)=$&half cross=1 td=$&tload
      if tchange < 0
        echo "demux4: r$&bit change not found in word $&word"
        quit 1
      end
      let delay = tchange - tload
      if delay gt latest
        let latest = delay
      end
      if delay lt earliest
        let earliest = delay
      end
    end
    let bit = bit + 1
  end
  let word = word + 1
end

let period = -1
let idmx = 1
meas tran period trig v(ck200) val=$&half rise=2 targ v(ck200) val=$&half rise=3
meas tran idmx avg i(vdmx) from=10n to=45n
if (period < 0) | (idmx > 0)
  echo "demux4: period or supply measurement failed"
  quit 1
end
let stable_from = latest * 1e12
let stable_to = (period + earliest) * 1e12
let power = -idmx * 2 * half * 1e6 / 2
echo "bit_errors = $&errors"
echo "stable_from_ps = $&stable_from"
echo "stable_to_ps = $&stable_to"
echo "demux_power_uw = $&power"
quit 0
.endc

.end
