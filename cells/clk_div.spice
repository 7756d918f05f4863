.subckt clk_div ck rst q qb vdd vss

* CLOCK AND RESET BUFFERS
xckn ck ckn vdd vss clk_div_inv wn=0.8u wp=1.6u ; one light load on the incoming clock
xckp ckn ckp vdd vss clk_div_inv wn=1.2u wp=2.4u ; drives four gates and three TGs
xrstb rst rstb vdd vss clk_div_inv wn=0.3u wp=0.6u

* MASTER, OPEN WHILE CK LOW
xtgm d ma ckn ckp vdd vss clk_div_tg wn=0.5u wp=0.5u
xnand ma rstb mb vdd vss clk_div_nand2 wn=1.2u wp=1.2u ; stacked nmos doubled, also drives sa
xkeepm mb ma ckp ckn vdd vss clk_div_tinv wn=1.2u wp=2.4u ; also drives sb through its TG

* SLAVE, OPEN WHILE CK HIGH
* Both slave nodes are written at once from the two master nodes, so sa and sb
* switch together and the q and qb inverters see no gate delay between them.
xtgsa mb sa ckp ckn vdd vss clk_div_tg wn=0.8u wp=0.8u
xtgsb ma sb ckp ckn vdd vss clk_div_tg wn=0.8u wp=0.8u
xkeepa sb sa ckn ckp vdd vss clk_div_tinv wn=0.4u wp=0.8u
xkeepb sa rst sb ckn ckp vdd vss clk_div_tnor2 wn=0.4u wp=1.6u ; clears sb under reset

* OUTPUTS AND FEEDBACK
xoutq sa q vdd vss clk_div_inv wn=2.0u wp=3.2u ; 10 fF, next divider and ser4 clock pins
xoutqb sb qb vdd vss clk_div_inv wn=2.0u wp=3.2u
xfeed sb d vdd vss clk_div_inv wn=0.4u wp=0.8u
xbalance sa balance vdd vss clk_div_inv wn=0.4u wp=0.8u ; matches the feedback load on sb

cw_q q vss 2f ; est wire, 15 um M2
cw_qb qb vss 2f ; est wire, 15 um M2
.ends clk_div

* GATES
* Junction areas follow as=ad=w*0.34u, ps=pd=2*(w+0.34u) for every device.
.subckt clk_div_inv a y vdd vss wn=0.4u wp=0.8u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clk_div_inv

.subckt clk_div_tg a y en enb vdd vss wn=0.5u wp=0.5u
xmn a en y vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp a enb y vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clk_div_tg

.subckt clk_div_tinv a y en enb vdd vss wn=0.4u wp=0.8u
xmp1 pu a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmp2 y enb pu vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmn2 y en pd vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmn1 pd a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clk_div_tinv

.subckt clk_div_nand2 a b y vdd vss wn=0.8u wp=0.8u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clk_div_nand2

.subckt clk_div_tnor2 a b y en enb vdd vss wn=0.4u wp=1.6u
xmpb pb b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpa pa a pb vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpe y enb pa vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmne y en pd vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmna pd a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb pd b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clk_div_tnor2
