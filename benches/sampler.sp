sampler decision time, 2 mV resolution, power and kickback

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

* REFERENCE, 0.6 V THEN 0.45 V THEN 0.75 V
* inn is fed like a DAC output, so its deviation from vr is the kickback.
vref vr 0 pwl(0 0.6 10.55n 0.6 10.6n 0.45 20.55n 0.45 20.6n 0.75)
rref vr inn 1k
cref inn 0 200f
edev dev 0 inn vr 1

* INPUT, +2 MV AT EVEN EDGES AND -2 MV AT ODD EDGES
vdiff inpsrc vr pulse(-2m 2m 0.55n 20p 20p 1.23n 2.5n)
rinp inpsrc inp 50
cinp inp 0 200f ; pad equivalent

* DEVICE UNDER TEST
xdut inp inn ck q qb vdds 0 sampler

* DEMUX LOAD
vrstsrc rstsrc 0 pulse({vdd} 0 0.5n 40p 40p 100n 200n)
rrst rstsrc rst 1k
xdiv400 ck rst ck400 ck400b vddd 0 clk_div
xdiv200 ck400 rst ck200 ck200b vddd 0 clk_div
xdmx q ckb ck400 ck200 w0 w1 w2 w3 vddd 0 demux4

.control
tran 2p 31n

let half = 0.5 * v(vdd)[0]
let resolve = 0
let errors = 0
let tfirst = 0
let tlast = 0

* DECISIONS
* The first three edges of each 8-edge segment let inn settle after the reference step and are not judged.
let edge = 0
while edge lt 24
  let phase = edge - 8 * floor(edge / 8)
  let rise = edge + 1
  meas tran tedge when v(ck)=$&half rise=$&rise
  if phase ge 3
    let tcheck = tedge + 1n
    let tbefore = tedge - 50p
    meas tran qbefore find v(q) at=$&tbefore
    meas tran qnow find v(q) at=$&tcheck
    let expect = 1 - (edge - 2 * floor(edge / 2))
    let got = qnow gt half
    let flipped = (qbefore gt half) ne got
    if got ne expect
      let errors = errors + 1
    end
    if got eq expect
      if flipped
        meas tran tq when v(q)=$&half cross=1 td=$&tedge
        meas tran tqb when v(qb)=$&half cross=1 td=$&tedge
        let delay = tq - tedge
        if tqb - tedge gt delay
          let delay = tqb - tedge
        end
        if delay gt resolve
          let resolve = delay
        end
      end
    end
    if edge eq 3
      let tfirst = tedge
    end
    let tlast = tedge
  end
  let edge = edge + 1
end

* POWER OVER WHOLE CYCLES
meas tran isamp avg i(vsamp) from=$&tfirst to=$&tlast
let power = -isamp * 2 * half * 1e6

* KICKBACK ON INN
meas tran kmax1 max v(dev) from=4.55n to=10.5n
meas tran kmin1 min v(dev) from=4.55n to=10.5n
meas tran kmax2 max v(dev) from=14.55n to=20.5n
meas tran kmin2 min v(dev) from=14.55n to=20.5n
meas tran kmax3 max v(dev) from=24.55n to=30.5n
meas tran kmin3 min v(dev) from=24.55n to=30.5n
let kick = kmax1
if kmax2 gt kick
  let kick = kmax2
end
if kmax3 gt kick
  let kick = kmax3
end
if -kmin1 gt kick
  let kick = -kmin1
end
if -kmin2 gt kick
  let kick = -kmin2
end
if -kmin3 gt kick
  let kick = -kmin3
end

* PELGROM ESTIMATE
* Threshold spread from the kit is 3.9 mV um (nmos) and 2.2 mV um (pmos).
* Latch pairs are divided by their gain to the input at 0.6 V, found by offsetting one latch
* gate by 20 mV (3.9 for the nmos pair, 14 for the pmos pair). At 0.75 V the nmos gain drops to 2.1.
* Current factor spread (0.5 %um) adds well under 1 mV at this overdrive and is left out.
let sigma_in = sqrt(2) * 3.9 / sqrt(2.4 * 0.3)
let sigma_nx = sqrt(2) * 3.9 / sqrt(1 * 0.13) / 3.9
let sigma_px = sqrt(2) * 2.2 / sqrt(1 * 0.13) / 14
let offset = sqrt(sigma_in^2 + sigma_nx^2 + sigma_px^2)

let resolve_ps = resolve * 1e12
let ok = errors eq 0
let kick_mv = kick * 1e3
echo "resolve_ps = $&resolve_ps"
echo "ok_2mv = $&ok"
echo "power_uw = $&power"
echo "kick_mv = $&kick_mv"
echo "offset_sigma_mv = $&offset"
.endc

.end
