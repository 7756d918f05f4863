dq_drv and pad_esd: impedance, termination, pad capacitance and edges

* SUPPLIES
vdd vdd 0 {vdd}
vtt vtt 0 {vdd/2}

* CONTROLS
voe oe_src 0 {vdd}
vodt odt_src 0 0
roe oe_src oe 1k
rodt odt_src odt 1k

* DATA
* din comes from a kit inverter sized like a mux2 output stage, fed by a 40 ps source through 100 ohm.
* vhold takes over the inverter input for the DC points.
vdata data_src 0 pwl(0p {vdd} 3480p {vdd} 3520p 0 5980p 0 6020p {vdd} 8480p {vdd} 8520p 0 9105p 0 9145p {vdd}
+ 9730p {vdd} 9770p 0 10355p 0 10395p {vdd})
rdata data_src data 100
vhold hold_src 0 0
rhold hold_src data 1e9
xmp_data din data vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmn_data din data 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DRIVER, PAD AND LINE
xdut din oe odt pad vdd 0 dq_drv
xpad pad vdd 0 pad_esd
tline pad 0 far 0 z0=50 td=50p
rterm far vtt 60

* PAD FORCING FOR THE DC POINTS
vforce force 0 {vdd/2}
rforce force pad 1e12

* PAD CAPACITANCE
xesd pad_esd vdd 0 pad_esd
vpad_esd pad_esd 0 dc {vdd/2} ac 1

.control
set num_threads=1
op
let supply = v(vdd)
let quarter = 0.25*supply
let half = 0.5*supply
let three_quarters = 0.75*supply
set vsup = "$&supply"
set v_lo = "$&quarter"
set v_mid = "$&half"
set v_hi = "$&three_quarters"

* DC POINTS
alter rhold resistance = 1m
alter rterm resistance = 1e12
alter rforce resistance = 1m

alter vhold dc = 0
alter vforce dc = $v_hi
op
let pull_up = ($vsup - $v_hi) / i(vforce)
echo "pull_up_ohm = $&pull_up"

alter vhold dc = $vsup
alter vforce dc = $v_lo
op
let pull_down = $v_lo / (-i(vforce))
echo "pull_down_ohm = $&pull_down"

alter voe dc = 0
alter vodt dc = $vsup
op
let odt_i_lo = i(vforce)
set odt_lo_current = "$&odt_i_lo"
alter vforce dc = $v_hi
op
let odt = ($v_hi - $v_lo) / ($odt_lo_current - i(vforce))
echo "odt_ohm = $&odt"

alter rforce resistance = 1e12
op
let odt_mid = 1000*v(pad)
echo "odt_mid_mv = $&odt_mid"

alter vodt dc = 0
alter vforce dc = $v_mid
alter rforce resistance = 1m
op
let hiz_leak = 1e6*abs(i(vforce))
echo "hiz_leak_ua = $&hiz_leak"

* PAD CAPACITANCE
ac lin 1 100meg 100meg
let pad_cap = 1e15*abs(imag(i(vpad_esd)))/(2*pi*100e6)
echo "pad_cap_ff = $&pad_cap"

* EDGES
alter rhold resistance = 1e9
alter rforce resistance = 1e12
alter rterm resistance = 60
alter voe dc = $vsup
tran 1p 11n 0 5p
let vlow = -1000
let vhigh = -1000
meas tran vlow find v(pad) at=3.4n > /dev/null
meas tran vhigh find v(pad) at=5.9n > /dev/null
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
let rise = -1
let fall = -1
meas tran rise trig v(pad) val=$&v20 rise=1 targ v(pad) val=$&v80 rise=1 > /dev/null
meas tran fall trig v(pad) val=$&v80 fall=1 targ v(pad) val=$&v20 fall=1 > /dev/null
if (vlow < -999) | (vhigh < -999) | (rise < 0) | (fall < 0)
  echo "drv: pad levels or edges not measured"
  quit 1
end
let rise_ps = 1e12*rise
let fall_ps = 1e12*fall
let high_mv = 1000*vhigh
let low_mv = 1000*vlow
echo "pad_high_mv = $&high_mv"
echo "pad_low_mv = $&low_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
quit 0
.endc
.end
