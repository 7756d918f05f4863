.subckt clk_buf a y yb vdd vss

* PHASE SPLIT
* The always-on TG stands in for the inverter delay of the other branch.
xsplit a p1 vdd vss clk_buf_inv wn=0.6u wp=1u ; pmos of twice the nmos width is the stronger in this kit
xpass a q1 vdd vss clk_buf_tg wn=0.5u wp=1.4u ; wide pmos passes a rise as fast as a fall

* PREDRIVERS
xpre_p p1 p2 vdd vss clk_buf_inv wn=1.2u wp=2.4u
xpre_q q1 q2 vdd vss clk_buf_inv wn=1.2u wp=2.4u
xkeep_p p2 q2 vdd vss clk_buf_inv wn=0.3u wp=0.6u ; weak cross-couple aligns the crossings
xkeep_q q2 p2 vdd vss clk_buf_inv wn=0.3u wp=0.6u

* DRIVERS
xdrv_y q2 y vdd vss clk_buf_inv wn=3.3u wp=7.2u ; sampler, two demux4, clk_div and wire
xdrv_yb p2 yb vdd vss clk_buf_inv wn=2.9u wp=6.2u ; no divider on yb
xlock_y y yb vdd vss clk_buf_inv wn=0.6u wp=1.2u
xlock_yb yb y vdd vss clk_buf_inv wn=0.6u wp=1.2u
.ends clk_buf

* GATES
* Junction areas follow as=ad=w*0.34u, ps=pd=2*(w+0.34u) for every device.
.subckt clk_buf_inv a y vdd vss wn=0.4u wp=0.8u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clk_buf_inv

.subckt clk_buf_tg a y vdd vss wn=0.5u wp=0.5u
xmn a vdd y vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp a vss y vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clk_buf_tg
