.subckt mux2 a b ck800 q vdd vss

* CLOCK PHASES
* The select gates take both phases, so skew between ckp and ckn shows up as
* data-dependent jitter at q. The complement goes through an always-on TG
* in place of the first inverter, and a weak cross-coupled pair pulls the two
* phases together.
xsplit ck800 ckd vdd vss mux2_inv wn=0.5u wp=1u ; matches the TG delay
xtrue ckd ckp vdd vss mux2_inv wn=1.2u wp=2.4u ; 10 clocked gates
xpass ck800 cks vdd vss vdd vss mux2_tg wn=0.6u wp=0.6u ; delay equal to xsplit
xcomp cks ckn vdd vss mux2_inv wn=1.2u wp=2.4u ; 10 clocked gates
xtiep ckp ckn vdd vss mux2_inv wn=0.3u wp=0.6u ; phase aligner, weak
xtien ckn ckp vdd vss mux2_inv wn=0.3u wp=0.6u ; phase aligner, weak

* RETIMING ON CK800 RISING
xla a fa ckn ckp fab vdd vss mux2_latch
xlb1 b lb ckn ckp lbb vdd vss mux2_latch
xlb2 lb fb ckp ckn fbb vdd vss mux2_latch

* SELECT, A WHILE CK800 HIGH
xsela fab z ckp ckn vdd vss mux2_tinv wn=0.6u wp=1.5u ; sets the UI edges, pmos set for equal rise and fall at din
xselb fbb z ckn ckp vdd vss mux2_tinv wn=0.6u wp=1.5u

* DRIVE TO DQ_DRV
xpre z zb vdd vss mux2_inv wn=0.5u wp=1u ; taper of 3
xdrv zb q vdd vss mux2_inv wn=1.5u wp=3u ; dq_drv input inverter and route, about 17 fF
cw_q q vss 4f ; est wire, 30 um M2 to dq_drv
.ends mux2

* LATCH, OPEN WHILE EN HIGH
.subckt mux2_latch d q en enb qb vdd vss
xin d qb en enb vdd vss mux2_tinv wn=0.4u wp=0.8u ; minimum stack for 800 MHz
xinv qb q vdd vss mux2_inv wn=0.4u wp=0.8u
xhold q qb enb en vdd vss mux2_tinv wn=0.3u wp=0.6u ; keeper only
.ends mux2_latch

* GATES
* Junction areas follow as=ad=w*0.34u, ps=pd=2*(w+0.34u) for every device.
.subckt mux2_inv a y vdd vss wn=0.4u wp=0.8u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends mux2_inv

.subckt mux2_tg a y en enb vdd vss wn=0.6u wp=0.6u
xmn a en y vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp a enb y vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends mux2_tg

.subckt mux2_tinv a y en enb vdd vss wn=0.4u wp=0.8u
xmp1 pu a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmp2 y enb pu vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmn2 y en pd vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmn1 pd a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends mux2_tinv
