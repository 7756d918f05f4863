.subckt pi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g1 g2 g3 g4 g5 rst ck_edge ck_data vdd vss

* PHASE INPUT BUFFERS
* Each buffer inverts, so ph0 arrives on p4.
xib0 ph0 p4 vdd vss pi_inv wn=0.5u wp=1u ; eight TG inputs and 60 um of line
xib1 ph1 p5 vdd vss pi_inv wn=0.5u wp=1u
xib2 ph2 p6 vdd vss pi_inv wn=0.5u wp=1u
xib3 ph3 p7 vdd vss pi_inv wn=0.5u wp=1u
xib4 ph4 p0 vdd vss pi_inv wn=0.5u wp=1u
xib5 ph5 p1 vdd vss pi_inv wn=0.5u wp=1u
xib6 ph6 p2 vdd vss pi_inv wn=0.5u wp=1u
xib7 ph7 p3 vdd vss pi_inv wn=0.5u wp=1u
cw_p0 p0 vss 6f ; est wire, 60 um M3 to both mixers
cw_p1 p1 vss 6f ; est wire, 60 um M3 to both mixers
cw_p2 p2 vss 6f ; est wire, 60 um M3 to both mixers
cw_p3 p3 vss 6f ; est wire, 60 um M3 to both mixers
cw_p4 p4 vss 6f ; est wire, 60 um M3 to both mixers
cw_p5 p5 vss 6f ; est wire, 60 um M3 to both mixers
cw_p6 p6 vss 6f ; est wire, 60 um M3 to both mixers
cw_p7 p7 vss 6f ; est wire, 60 um M3 to both mixers

* RESET
xrst0 rst rstb vdd vss pi_inv wn=0.5u wp=1u
xrst1 rstb rsti vdd vss pi_inv wn=0.5u wp=1u

* BIAS
* The reference is a resistor against the supply into a diode, not a bandgap
* current. The mixer swing is I times the load, so it then follows the ratio
* of two rppd resistors and not their corner.
xrref vdd nbias vss rppd w=0.5u l=23u ; about 50 uA into the diode at typ
xmref nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of one unit source
xcbias nbias vss cap_cmim w=10u l=10u ; holds the gates against tail kickback
cw_nbias nbias vss 5f ; est wire, 50 um to 16 unit sources

* MIXERS
xmix_e se1 se1b se0 se0b so1 so1b so0 so0b le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 nbias mep men vdd vss p0 p1 p2 p3 p4 p5 p6 p7 pi_mixer
xmix_d se1 se1b se0 se0b so1 so1b so0 so0b le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 nbias mdp mdn vdd vss p2 p3 p4 p5 p6 p7 p0 p1 pi_mixer

* CML TO CMOS
xrep vtrip vtrip vdd vss pi_inv wn=0.6u wp=1.2u ; replica of the first converter inverter
xcrep vtrip vss cap_cmim w=6u l=6u
xcv_e mep men vtrip ck_edge cke_b vdd vss pi_cml2cmos
xcv_d mdp mdn vtrip ck_data ckd_b vdd vss pi_cml2cmos
cw_ck_edge ck_edge vss 3f ; est wire, 30 um to the deskew line
cw_ck_data ck_data vss 3f ; est wire, 30 um to the deskew line

* DIVIDED CLOCK
* The divider runs on ck_edge, read from the complement branch so that the
* two converter outputs carry equal loads.
xgate cke_b rsti ckg vdd vss pi_nor2 wn=0.5u wp=1u
xdummy ckd_b rsti open_dummy vdd vss pi_nor2 wn=0.5u wp=1u ; load match on the data converter
xdiv divq ckg rstb divqb vdd vss pi_dffl
xdivf divqb divq vdd vss pi_inv wn=0.3u wp=0.6u
xck0 divq ckd1 vdd vss pi_inv wn=0.4u wp=0.8u
xck1 ckd1 clkdb vdd vss pi_inv wn=0.8u wp=1.6u ; six sync flops
xck2 clkdb clkd vdd vss pi_inv wn=1.2u wp=2.4u ; 18 flops and 30 um of line
cw_clkd clkd vss 4f ; est wire, 40 um across the decoder
cw_clkdb clkdb vss 2f ; est wire, 20 um

* SYNCHRONISERS
* The first flop samples on the rising edge of clkd, the second on the falling
* edge. Half a divided period still leaves over 1 ns to resolve at slow.
xs1_0 g0 clkd rstb a0 vdd vss pi_dffl
xs1_1 g1 clkd rstb a1 vdd vss pi_dffl
xs1_2 g2 clkd rstb a2 vdd vss pi_dffl
xs1_3 g3 clkd rstb a3 vdd vss pi_dffl
xs1_4 g4 clkd rstb a4 vdd vss pi_dffl
xs1_5 g5 clkd rstb a5 vdd vss pi_dffl
xs2_0 a0 clkdb rsti s0 vdd vss pi_dffh
xs2_1 a1 clkdb rsti s1 vdd vss pi_dffh
xs2_2 a2 clkdb rsti s2 vdd vss pi_dffh
xs2_3 a3 clkdb rsti s3 vdd vss pi_dffh
xs2_4 a4 clkdb rsti s4 vdd vss pi_dffh
xs2_5 a5 clkdb rsti s5 vdd vss pi_dffh
xs0b s0 s0b vdd vss pi_inv wn=0.3u wp=0.6u
xs1b s1 s1b vdd vss pi_inv wn=0.3u wp=0.6u
xs2b s2 s2b vdd vss pi_inv wn=0.3u wp=0.6u
xs3b s3 s3b vdd vss pi_inv wn=0.3u wp=0.6u
xs4b s4 s4b vdd vss pi_inv wn=0.3u wp=0.6u
xs5b s5 s5b vdd vss pi_inv wn=0.3u wp=0.6u

* DECODER
* The three low Gray bits read as binary h count the fine step down in even
* sectors and up in odd ones, so the even weight is 7 - h plus one unit when
* the sector is even. A sector change keeps h and flips only that unit.
xh1 s1 s1b s2 s2b h1 h1b vdd vss pi_xor
xh0 s0 s0b h1 h1b h0 h0b vdd vss pi_xor
xb4 s4 s4b s5 s5b b4 b4b vdd vss pi_xor
xb3 s3 s3b b4 b4b b3 b3b vdd vss pi_xor
xw0 s2b h1b h0b nl0 vdd vss pi_nand3
xw1 s2b h1b nl1 vdd vss pi_nand2
xw2 h1b h0b s2b nl2 vdd vss pi_oai21
xw4 h1b h0b s2b nl4 vdd vss pi_aoi21
xw5 s2b h1b nl5 vdd vss pi_nor2 wn=0.3u wp=0.6u
xw6 s2b h1b h0b nl6 vdd vss pi_nor3

* The even pair index is the odd one (s5 s4, Gray) plus one in odd sectors.
xc1 b3 b4 c1b vdd vss pi_nand2
xc1i c1b c1 vdd vss pi_inv wn=0.3u wp=0.6u
xc0 b3 b4b c0b vdd vss pi_nand2
xc0i c0b c0 vdd vss pi_inv wn=0.3u wp=0.6u
xe1 s5 s5b c1 c1b e1 e1b vdd vss pi_xor
xe0 s4 s4b c0 c0b e0 e0b vdd vss pi_xor

* RETIMING
* Every register clears to code 0, so weights are taken from the inverted
* output of a flop that stores the complement.
xr0 nl0 clkd rstb ld0 vdd vss pi_dffl
xr1 nl1 clkd rstb ld1 vdd vss pi_dffl
xr2 nl2 clkd rstb ld2 vdd vss pi_dffl
xr3 s2 clkd rstb ld3 vdd vss pi_dffl
xr4 nl4 clkd rstb ld4 vdd vss pi_dffl
xr5 nl5 clkd rstb ld5 vdd vss pi_dffl
xr6 nl6 clkd rstb ld6 vdd vss pi_dffl
xr7 b3 clkd rstb ld7 vdd vss pi_dffl
xre1 e1 clkd rstb se1 vdd vss pi_dffl
xre0 e0 clkd rstb se0 vdd vss pi_dffl
xro1 s5 clkd rstb so1 vdd vss pi_dffl
xro0 s4 clkd rstb so0 vdd vss pi_dffl
xl0 ld0 le0 vdd vss pi_inv wn=0.4u wp=0.8u
xl1 ld1 le1 vdd vss pi_inv wn=0.4u wp=0.8u
xl2 ld2 le2 vdd vss pi_inv wn=0.4u wp=0.8u
xl3 ld3 le3 vdd vss pi_inv wn=0.4u wp=0.8u
xl4 ld4 le4 vdd vss pi_inv wn=0.4u wp=0.8u
xl5 ld5 le5 vdd vss pi_inv wn=0.4u wp=0.8u
xl6 ld6 le6 vdd vss pi_inv wn=0.4u wp=0.8u
xl7 ld7 le7 vdd vss pi_inv wn=0.4u wp=0.8u
xse1b se1 se1b vdd vss pi_inv wn=0.4u wp=0.8u
xse0b se0 se0b vdd vss pi_inv wn=0.4u wp=0.8u
xso1b so1 so1b vdd vss pi_inv wn=0.4u wp=0.8u
xso0b so0 so0b vdd vss pi_inv wn=0.4u wp=0.8u
cw_le0 le0 vss 4f ; est wire, 45 um to both mixers
cw_le1 le1 vss 4f ; est wire, 45 um to both mixers
cw_le2 le2 vss 4f ; est wire, 45 um to both mixers
cw_le3 le3 vss 4f ; est wire, 45 um to both mixers
cw_le4 le4 vss 4f ; est wire, 45 um to both mixers
cw_le5 le5 vss 4f ; est wire, 45 um to both mixers
cw_le6 le6 vss 4f ; est wire, 45 um to both mixers
cw_le7 le7 vss 4f ; est wire, 45 um to both mixers
cw_ld0 ld0 vss 4f ; est wire, 45 um to both mixers
cw_ld1 ld1 vss 4f ; est wire, 45 um to both mixers
cw_ld2 ld2 vss 4f ; est wire, 45 um to both mixers
cw_ld3 ld3 vss 4f ; est wire, 45 um to both mixers
cw_ld4 ld4 vss 4f ; est wire, 45 um to both mixers
cw_ld5 ld5 vss 4f ; est wire, 45 um to both mixers
cw_ld6 ld6 vss 4f ; est wire, 45 um to both mixers
cw_ld7 ld7 vss 4f ; est wire, 45 um to both mixers
cw_se1 se1 vss 4f ; est wire, 45 um to both mixers
cw_se1b se1b vss 4f ; est wire, 45 um to both mixers
cw_se0 se0 vss 4f ; est wire, 45 um to both mixers
cw_se0b se0b vss 4f ; est wire, 45 um to both mixers
cw_so1 so1 vss 4f ; est wire, 45 um to both mixers
cw_so1b so1b vss 4f ; est wire, 45 um to both mixers
cw_so0 so0 vss 4f ; est wire, 45 um to both mixers
cw_so0b so0b vss 4f ; est wire, 45 um to both mixers
.ends pi

* MIXER
* Two current-steering pairs share eight unit sources. Unit k feeds the even
* pair while lk is high. The select inputs are 2-bit Gray pair indices, and
* a mux tree keyed on them changes one level per step.
.subckt pi_mixer e1 e1b e0 e0b o1 o1b o0 o0b l0 l1 l2 l3 l4 l5 l6 l7 k0 k1 k2 k3 k4 k5 k6 k7 nbias outp outn vdd vss
+ q0 q1 q2 q3 q4 q5 q6 q7

* phase muxes, each buffer inverts once more
xmep q4 q6 q0 q2 e1 e1b e0 e0b gep vdd vss pi_mux4
xmen q0 q2 q4 q6 e1 e1b e0 e0b gen vdd vss pi_mux4
xmop q5 q7 q1 q3 o1 o1b o0 o0b gop vdd vss pi_mux4
xmon q1 q3 q5 q7 o1 o1b o0 o0b gon vdd vss pi_mux4

* steering pairs
xdep outn gep te vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; switches 400 uA fully
xden outp gen te vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdop outn gop to vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdon outp gon to vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* unit sources
xu0 te to l0 k0 nbias vss pi_unit
xu1 te to l1 k1 nbias vss pi_unit
xu2 te to l2 k2 nbias vss pi_unit
xu3 te to l3 k3 nbias vss pi_unit
xu4 te to l4 k4 nbias vss pi_unit
xu5 te to l5 k5 nbias vss pi_unit
xu6 te to l6 k6 nbias vss pi_unit
xu7 te to l7 k7 nbias vss pi_unit

* loads
* The RC of the load sets the interpolation, about 90 ps against 156 ps between phases.
xrlp vdd outp vss rppd w=2u l=5.4u ; 0.3 V swing at 400 uA
xrln vdd outn vss rppd w=2u l=5.4u
xclp outp vss cap_cmim w=7u l=7u
xcln outn vss cap_cmim w=7u l=7u
cw_outp outp vss 5f ; est wire, 40 um to the converter
cw_outn outn vss 5f ; est wire, 40 um to the converter
.ends pi_mixer

.subckt pi_unit te to l lb nbias vss
xcs src nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA, long for matching
xse te l src vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xso to lb src vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pi_unit

* 4:1 mux, Gray select 00 01 11 10 picks a b c d, inverted out
.subckt pi_mux4 a b c d s1 s1b s0 s0b y vdd vss
xta1 a m0 s1b s1 vdd vss pi_tg
xtd1 d m0 s1 s1b vdd vss pi_tg
xtb1 b m1 s1b s1 vdd vss pi_tg
xtc1 c m1 s1 s1b vdd vss pi_tg
xt0 m0 m s0b s0 vdd vss pi_tg
xt1 m1 m s0 s0b vdd vss pi_tg
xo m y vdd vss pi_inv wn=1u wp=2u ; drives a 3 um steering gate
.ends pi_mux4

* CML TO CMOS
* Each side is AC coupled onto an inverter held at its own trip point by
* the replica voltage, so the duty cycle does not follow the CML common mode.
.subckt pi_cml2cmos inp inn vtrip out outb vdd vss
xcp inp ap cap_cmim w=5u l=5u
xcn inn an cap_cmim w=5u l=5u
xrp ap vtrip vss rhigh w=0.5u l=4u ; about 0.5 ns with the coupling cap
xrn an vtrip vss rhigh w=0.5u l=4u
xip ap bn vdd vss pi_inv wn=0.6u wp=1.2u
xin an bp vdd vss pi_inv wn=0.6u wp=1.2u
xsp bn cp vdd vss pi_inv wn=0.6u wp=1.2u
xsn bp cn vdd vss pi_inv wn=0.6u wp=1.2u
xkp cp cn vdd vss pi_inv wn=0.3u wp=0.6u ; weak cross-couple rejects the common mode
xkn cn cp vdd vss pi_inv wn=0.3u wp=0.6u
xop cn out vdd vss pi_inv wn=1u wp=2u ; deskew input and wire
xon cp outb vdd vss pi_inv wn=1u wp=2u
.ends pi_cml2cmos

* FLOPS
* True single-phase flops. pi_dffl clears while its clock is held low,
* pi_dffh while its clock is held high. Both then read q = 0. Devices sit
* near minimum size, since the flops run at 400 MHz with light loads.
.subckt pi_dffl d ck rstb q vdd vss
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
xq qb q vdd vss pi_inv wn=0.3u wp=0.6u
.ends pi_dffl

.subckt pi_dffh d ck rst q vdd vss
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
xq qb q vdd vss pi_inv wn=0.3u wp=0.6u
.ends pi_dffh

* GATES
* Junction areas follow as=ad=w*0.34u, ps=pd=2*(w+0.34u) for every device.
.subckt pi_inv a y vdd vss wn=0.3u wp=0.6u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pi_inv

.subckt pi_tg a y en enb vdd vss wn=0.5u wp=0.8u
xmn a en y vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp a enb y vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pi_tg

* y = a xor b, both polarities in and out
.subckt pi_xor a ab b bb y yb vdd vss
xt0 a m bb b vdd vss pi_tg wn=0.3u wp=0.45u
xt1 ab m b bb vdd vss pi_tg wn=0.3u wp=0.45u
xi0 m yb vdd vss pi_inv wn=0.3u wp=0.6u
xi1 yb y vdd vss pi_inv wn=0.3u wp=0.6u
.ends pi_xor

.subckt pi_nand2 a b y vdd vss wn=0.4u wp=0.6u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb nm b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pi_nand2

.subckt pi_nand3 a b c y vdd vss wn=0.5u wp=0.6u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc n2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pi_nand3

.subckt pi_nor2 a b y vdd vss wn=0.3u wp=0.8u
xmpa pm a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pi_nor2

.subckt pi_nor3 a b c y vdd vss wn=0.3u wp=1u
xmpa p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb p2 b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c p2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pi_nor3

* y = not ((a and b) or c)
.subckt pi_aoi21 a b c y vdd vss wn=0.4u wp=0.8u
xmpa pm a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb pm b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb nm b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pi_aoi21

* y = not ((a or b) and c)
.subckt pi_oai21 a b c y vdd vss wn=0.4u wp=0.8u
xmpa y a pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb pm b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc nm c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pi_oai21
