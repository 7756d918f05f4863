dq_drv and pad_esd: impedance, termination, pad capacitance and edges

* SUPPLIES
vdd vdd 0 {vdd}
vtt vtt 0 {vdd/2}

* PULL-UP AND PULL-DOWN
xup vdd vdd 0 pad_up vdd 0 dq_drv
vpad_up pad_up 0 {0.75*vdd}
xdn 0 vdd 0 pad_dn vdd 0 dq_drv
vpad_dn pad_dn 0 {0.25*vdd}

* TERMINATION
xodt_lo vdd 0 vdd pad_odt_lo vdd 0 dq_drv
vpad_odt_lo pad_odt_lo 0 {0.25*vdd}
xodt_hi vdd 0 vdd pad_odt_hi vdd 0 dq_drv
vpad_odt_hi pad_odt_hi 0 {0.75*vdd}
xodt_mid vdd 0 vdd pad_odt_mid vdd 0 dq_drv
xodt_pad pad_odt_mid vdd 0 pad_esd

* HIGH IMPEDANCE
xhiz vdd 0 0 pad_hiz vdd 0 dq_drv
vpad_hiz pad_hiz 0 {vdd/2}

* PAD CAPACITANCE
xesd pad_esd vdd 0 pad_esd
vpad_esd pad_esd 0 dc {vdd/2} ac 1

* DRIVE INTO TERMINATED LINE
* din comes from a kit inverter sized like a mux2 output stage, fed by a 40 ps source through 100 ohm
vdata data_src 0 pwl(0p {vdd} 3480p {vdd} 3520p 0 5980p 0 6020p {vdd} 8480p {vdd} 8520p 0 9105p 0 9145p {vdd}
+ 9730p {vdd} 9770p 0 10355p 0 10395p {vdd} 11605p {vdd} 11645p 0 12855p 0 12895p {vdd} 13480p {vdd} 13520p 0
+ 14730p 0 14770p {vdd})
rdata data_src data 100
xmp_data din data vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmn_data din data 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtx din vdd 0 pad vdd 0 dq_drv
xtx_pad pad vdd 0 pad_esd
tline pad 0 far 0 z0=50 td=50p
rterm far vtt 60

.control
set num_threads=1
op
let pull_up = (vdd - 0.75*vdd) / i(vpad_up)
let pull_down = 0.25*vdd / (-i(vpad_dn))
let odt = 0.5*vdd / (i(vpad_odt_lo) - i(vpad_odt_hi))
let odt_mid = 1000*v(pad_odt_mid)
let hiz_leak = 1e6*abs(i(vpad_hiz))
echo "pull_up_ohm = $&pull_up"
echo "pull_down_ohm = $&pull_down"
echo "odt_ohm = $&odt"
echo "odt_mid_mv = $&odt_mid"
echo "hiz_leak_ua = $&hiz_leak"

ac lin 1 100meg 100meg
let pad_cap = 1e15*abs(imag(i(vpad_esd)))/(2*pi*100e6)
echo "pad_cap_ff = $&pad_cap"

tran 1p 16n
meas tran vlow find v(pad) at=3.4n
meas tran vhigh find v(pad) at=5.9n
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
let rise = -1
let fall = -1
meas tran rise trig v(pad) val=$&v20 rise=1 targ v(pad) val=$&v80 rise=1
meas tran fall trig v(pad) val=$&v80 fall=1 targ v(pad) val=$&v20 fall=1
let rise_ps = 1e12*rise
let fall_ps = 1e12*fall
let high_mv = 1000*vhigh
let low_mv = 1000*vlow
echo "pad_high_mv = $&high_mv"
echo "pad_low_mv = $&low_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc
.end
