.subckt ser4 d0 d1 d2 d3 ck200 ck400 q vdd vss

* CLOCK BUFFERS
xb200n ck200 c200n vdd vss ser4_inv wn=0.6u wp=1.2u ; light load on ck200tx
xb200p c200n c200p vdd vss ser4_inv wn=0.6u wp=1.2u ; 16 clocked gates
xb400n ck400 c400n vdd vss ser4_inv wn=0.6u wp=1.2u ; light load on ck400tx
xb400p c400n c400p vdd vss ser4_inv wn=0.6u wp=1.2u ; 8 clocked gates

* FIRST RANK, 200 MHZ
* Both ranks run on the inverted clock. The words are loaded on the falling
* edge of ck200, half a period away from where the gearbox flops change d.
xpair02 d0 d2 c200n c200p s02 vdd vss ser4_pair
xpair13 d1 d3 c200n c200p s13 vdd vss ser4_pair
cw_s02 s02 vss 1f ; est wire, 8 um M1
cw_s13 s13 vss 1f ; est wire, 8 um M1

* SECOND RANK, 400 MHZ
* The 400 Mb/s streams change on ck400 rising edges (through the divider),
* so they are retimed on ck400 falling edges near the middle of each bit.
xpairout s02 s13 c400n c400p q vdd vss ser4_pair wbuf=0.8u ; drives mux2 and 20 um of route
cw_q q vss 3f ; est wire, 20 um M2 to mux2
.ends ser4

* 2:1 PAIR
* Both inputs are sampled on the rising edge of ck. Input a is held by one
* latch and sent while ck is high, input b by a flip-flop and sent while ck
* is low.
.subckt ser4_pair a b ck ckb y vdd vss wbuf=0.5u
xla a fa ckb ck vdd vss ser4_latch
xlb1 b lb ckb ck vdd vss ser4_latch
xlb2 lb fb ck ckb vdd vss ser4_latch
xsela fa z ck ckb vdd vss ser4_tinv wn=0.5u wp=1u ; drives one inverter
xselb fb z ckb ck vdd vss ser4_tinv wn=0.5u wp=1u
xbuf z y vdd vss ser4_inv wn={wbuf} wp={2*wbuf}
.ends ser4_pair

* LATCH, OPEN WHILE EN HIGH
.subckt ser4_latch d q en enb vdd vss
xin d x en enb vdd vss ser4_tinv wn=0.4u wp=0.8u ; minimum stack for 400 MHz
xinv x q vdd vss ser4_inv wn=0.4u wp=0.8u
xhold q x enb en vdd vss ser4_tinv wn=0.3u wp=0.6u ; keeper only
.ends ser4_latch

* GATES
* Junction areas follow as=ad=w*0.34u, ps=pd=2*(w+0.34u) for every device.
.subckt ser4_inv a y vdd vss wn=0.4u wp=0.8u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends ser4_inv

.subckt ser4_tinv a y en enb vdd vss wn=0.4u wp=0.8u
xmp1 pu a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmp2 y enb pu vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmn2 y en pd vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmn1 pd a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends ser4_tinv
