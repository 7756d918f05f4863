.subckt pi_dec ck_edge ck_data g0 g1 g2 g3 g4 g5 rst le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ se1 se1b se0 se0b so1 so1b so0 so0b vdd vss

* RESET
xrst0 rst rstb vdd vss dec_inv wn=0.5u wp=1u
xrst1 rstb rsti vdd vss dec_inv wn=0.5u wp=1u

* DIVIDED CLOCK
* ck_data carries a copy of the divider's input gate, so that the two PI
* outputs see equal loads.
xcki ck_edge ckeb vdd vss dec_inv wn=0.3u wp=0.6u
xgate ckeb rsti ckg vdd vss dec_nor2 wn=0.5u wp=1u
xcdi ck_data ckdb vdd vss dec_inv wn=0.3u wp=0.6u ; load match on ck_data
xdummy ckdb rsti open_dummy vdd vss dec_nor2 wn=0.5u wp=1u
xdiv divq ckg rstb divqb vdd vss dec_dffl
xdivf divqb divq vdd vss dec_inv wn=0.3u wp=0.6u
xck0 divq ckd1 vdd vss dec_inv wn=0.4u wp=0.8u
xck1 ckd1 clkdb vdd vss dec_inv wn=0.8u wp=1.6u ; six sync flops
xck2 clkdb clkd vdd vss dec_inv wn=1.2u wp=2.4u ; 18 flops and 30 um of line
cw_clkd clkd vss 4f ; est wire, 40 um across the decoder
cw_clkdb clkdb vss 2f ; est wire, 20 um

* SYNCHRONISERS
* The first flop samples on the rising edge of clkd, the second on the falling
* edge. Half a divided period still leaves over 1 ns to resolve at slow.
xs1_0 g0 clkd rstb a0 vdd vss dec_dffl
xs1_1 g1 clkd rstb a1 vdd vss dec_dffl
xs1_2 g2 clkd rstb a2 vdd vss dec_dffl
xs1_3 g3 clkd rstb a3 vdd vss dec_dffl
xs1_4 g4 clkd rstb a4 vdd vss dec_dffl
xs1_5 g5 clkd rstb a5 vdd vss dec_dffl
xs2_0 a0 clkdb rsti s0 vdd vss dec_dffh
xs2_1 a1 clkdb rsti s1 vdd vss dec_dffh
xs2_2 a2 clkdb rsti s2 vdd vss dec_dffh
xs2_3 a3 clkdb rsti s3 vdd vss dec_dffh
xs2_4 a4 clkdb rsti s4 vdd vss dec_dffh
xs2_5 a5 clkdb rsti s5 vdd vss dec_dffh
xs0b s0 s0b vdd vss dec_inv wn=0.3u wp=0.6u
xs1b s1 s1b vdd vss dec_inv wn=0.3u wp=0.6u
xs2b s2 s2b vdd vss dec_inv wn=0.3u wp=0.6u
xs3b s3 s3b vdd vss dec_inv wn=0.3u wp=0.6u
xs4b s4 s4b vdd vss dec_inv wn=0.3u wp=0.6u
xs5b s5 s5b vdd vss dec_inv wn=0.3u wp=0.6u

* DECODER
* The three low Gray bits read as binary h count the fine step down in even
* sectors and up in odd ones, so the even weight is 7 - h plus one unit when
* the sector is even. A sector change keeps h and flips only that unit.
xh1 s1 s1b s2 s2b h1 h1b vdd vss dec_xor
xh0 s0 s0b h1 h1b h0 h0b vdd vss dec_xor
xb4 s4 s4b s5 s5b b4 b4b vdd vss dec_xor
xb3 s3 s3b b4 b4b b3 b3b vdd vss dec_xor
xw0 s2b h1b h0b nl0 vdd vss dec_nand3
xw1 s2b h1b nl1 vdd vss dec_nand2
xw2 h1b h0b s2b nl2 vdd vss dec_oai21
xw4 h1b h0b s2b nl4 vdd vss dec_aoi21
xw5 s2b h1b nl5 vdd vss dec_nor2 wn=0.3u wp=0.6u
xw6 s2b h1b h0b nl6 vdd vss dec_nor3

* The even pair index is the odd one (s5 s4, Gray) plus one in odd sectors.
xc1 b3 b4 c1b vdd vss dec_nand2
xc1i c1b c1 vdd vss dec_inv wn=0.3u wp=0.6u
xc0 b3 b4b c0b vdd vss dec_nand2
xc0i c0b c0 vdd vss dec_inv wn=0.3u wp=0.6u
xe1 s5 s5b c1 c1b e1 e1b vdd vss dec_xor
xe0 s4 s4b c0 c0b e0 e0b vdd vss dec_xor

* RETIMING
* Every register clears to code 0, so weights are taken from the inverted
* output of a flop that stores the complement.
xr0 nl0 clkd rstb w0 vdd vss dec_dffl
xr1 nl1 clkd rstb w1 vdd vss dec_dffl
xr2 nl2 clkd rstb w2 vdd vss dec_dffl
xr3 s2 clkd rstb w3 vdd vss dec_dffl
xr4 nl4 clkd rstb w4 vdd vss dec_dffl
xr5 nl5 clkd rstb w5 vdd vss dec_dffl
xr6 nl6 clkd rstb w6 vdd vss dec_dffl
xr7 b3 clkd rstb w7 vdd vss dec_dffl
xre1 e1 clkd rstb se1q vdd vss dec_dffl
xre0 e0 clkd rstb se0q vdd vss dec_dffl
xro1 s5 clkd rstb so1q vdd vss dec_dffl
xro0 s4 clkd rstb so0q vdd vss dec_dffl

* WEIGHT DRIVERS
* A unit's two steering switches must never be off together, or its source
* leaves saturation and the mixer current dips.
xwd0 w0 le0 ld0 vdd vss dec_weight
xwd1 w1 le1 ld1 vdd vss dec_weight
xwd2 w2 le2 ld2 vdd vss dec_weight
xwd3 w3 le3 ld3 vdd vss dec_weight
xwd4 w4 le4 ld4 vdd vss dec_weight
xwd5 w5 le5 ld5 vdd vss dec_weight
xwd6 w6 le6 ld6 vdd vss dec_weight
xwd7 w7 le7 ld7 vdd vss dec_weight

* SELECT DRIVERS
xse1n se1q se1n vdd vss dec_inv wn=0.5u wp=1u
xse1t se1n se1 vdd vss dec_inv wn=1u wp=2u ; 16 mux gates and the PI's line, about 90 fF
xse1b se1q se1b vdd vss dec_inv wn=1u wp=2u
xse0n se0q se0n vdd vss dec_inv wn=0.5u wp=1u
xse0t se0n se0 vdd vss dec_inv wn=1u wp=2u
xse0b se0q se0b vdd vss dec_inv wn=1u wp=2u
xso1n so1q so1n vdd vss dec_inv wn=0.5u wp=1u
xso1t so1n so1 vdd vss dec_inv wn=1u wp=2u
xso1b so1q so1b vdd vss dec_inv wn=1u wp=2u
xso0n so0q so0n vdd vss dec_inv wn=0.5u wp=1u
xso0t so0n so0 vdd vss dec_inv wn=1u wp=2u
xso0b so0q so0b vdd vss dec_inv wn=1u wp=2u
cw_le0 le0 vss 4f ; est wire, 45 um to the PI
cw_le1 le1 vss 4f ; est wire, 45 um to the PI
cw_le2 le2 vss 4f ; est wire, 45 um to the PI
cw_le3 le3 vss 4f ; est wire, 45 um to the PI
cw_le4 le4 vss 4f ; est wire, 45 um to the PI
cw_le5 le5 vss 4f ; est wire, 45 um to the PI
cw_le6 le6 vss 4f ; est wire, 45 um to the PI
cw_le7 le7 vss 4f ; est wire, 45 um to the PI
cw_ld0 ld0 vss 4f ; est wire, 45 um to the PI
cw_ld1 ld1 vss 4f ; est wire, 45 um to the PI
cw_ld2 ld2 vss 4f ; est wire, 45 um to the PI
cw_ld3 ld3 vss 4f ; est wire, 45 um to the PI
cw_ld4 ld4 vss 4f ; est wire, 45 um to the PI
cw_ld5 ld5 vss 4f ; est wire, 45 um to the PI
cw_ld6 ld6 vss 4f ; est wire, 45 um to the PI
cw_ld7 ld7 vss 4f ; est wire, 45 um to the PI
cw_se1 se1 vss 4f ; est wire, 45 um to the PI
cw_se1b se1b vss 4f ; est wire, 45 um to the PI
cw_se0 se0 vss 4f ; est wire, 45 um to the PI
cw_se0b se0b vss 4f ; est wire, 45 um to the PI
cw_so1 so1 vss 4f ; est wire, 45 um to the PI
cw_so1b so1b vss 4f ; est wire, 45 um to the PI
cw_so0 so0 vss 4f ; est wire, 45 um to the PI
cw_so0b so0b vss 4f ; est wire, 45 um to the PI
.ends pi_dec

* ld follows w and le is its complement. Both final stages rise fast and fall
* slowly, so a moving unit is on both pairs for a moment and never on none.
.subckt dec_weight w le ld vdd vss
xa w wn vdd vss dec_inv wn=0.6u wp=1.2u
xb wn wt vdd vss dec_inv wn=1.2u wp=2.4u
xe wt le vdd vss dec_inv wn=2u wp=8u ; 16 unit switches and the PI's line, about 130 fF
xd wn ld vdd vss dec_inv wn=2u wp=8u
.ends dec_weight

* FLOPS
* True single-phase flops. dec_dffl clears while its clock is held low,
* dec_dffh while its clock is held high. Both then read q = 0. Devices sit
* near minimum size, since the flops run at 400 MHz with light loads.
.subckt dec_dffl d ck rstb q vdd vss
xp1 x1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 x ck x1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 y x y1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3 y1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4 qb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4 qb ck q1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn5 q1 y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr qb rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq qb q vdd vss dec_inv wn=0.3u wp=0.6u
.ends dec_dffl

.subckt dec_dffh d ck rst q vdd vss
xp1 x1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 x ck x1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 y x y1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3 y1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4 qb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4 qb ck q1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn5 q1 y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnr y rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq qb q vdd vss dec_inv wn=0.3u wp=0.6u
.ends dec_dffh

* GATES
* Junction areas follow as=ad=w*0.34u, ps=pd=2*(w+0.34u) for every device.
.subckt dec_inv a y vdd vss wn=0.3u wp=0.6u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends dec_inv

.subckt dec_tg a y en enb vdd vss wn=0.5u wp=0.8u
xmn a en y vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp a enb y vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends dec_tg

* y = a xor b, both polarities in and out
.subckt dec_xor a ab b bb y yb vdd vss
xt0 a m bb b vdd vss dec_tg wn=0.3u wp=0.45u
xt1 ab m b bb vdd vss dec_tg wn=0.3u wp=0.45u
xi0 m yb vdd vss dec_inv wn=0.3u wp=0.6u
xi1 yb y vdd vss dec_inv wn=0.3u wp=0.6u
.ends dec_xor

.subckt dec_nand2 a b y vdd vss wn=0.4u wp=0.6u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb nm b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends dec_nand2

.subckt dec_nand3 a b c y vdd vss wn=0.5u wp=0.6u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc n2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends dec_nand3

.subckt dec_nor2 a b y vdd vss wn=0.3u wp=0.8u
xmpa pm a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends dec_nor2

.subckt dec_nor3 a b c y vdd vss wn=0.3u wp=1u
xmpa p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb p2 b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c p2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends dec_nor3

* y = not ((a and b) or c)
.subckt dec_aoi21 a b c y vdd vss wn=0.4u wp=0.8u
xmpa pm a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb pm b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb nm b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends dec_aoi21

* y = not ((a or b) and c)
.subckt dec_oai21 a b c y vdd vss wn=0.4u wp=0.8u
xmpa y a pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb pm b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc nm c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends dec_oai21
