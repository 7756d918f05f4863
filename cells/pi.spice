.subckt pi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ se1 se1b se0 se0b so1 so1b so0 so0b ck_edge ck_data vdd vss

* PHASE INPUT BUFFERS
* Each buffer inverts, so ph0 arrives on p4.
xib0 ph0 p4 vdd vss pi_inv wn=1u wp=2u ; about 11 fF of line and four TG inputs
xib1 ph1 p5 vdd vss pi_inv wn=1u wp=2u
xib2 ph2 p6 vdd vss pi_inv wn=1u wp=2u
xib3 ph3 p7 vdd vss pi_inv wn=1u wp=2u
xib4 ph4 p0 vdd vss pi_inv wn=1u wp=2u
xib5 ph5 p1 vdd vss pi_inv wn=1u wp=2u
xib6 ph6 p2 vdd vss pi_inv wn=1u wp=2u
xib7 ph7 p3 vdd vss pi_inv wn=1u wp=2u

* BIAS
* The reference is a resistor against the supply into a diode, not a bandgap
* current. The mixer swing is I times the load, so it then follows the ratio
* of two rppd resistors and not their corner.
xrref vdd nbias vss rppd w=0.5u l=56u ; about 30 uA into the diode at typ
xmref nbias nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3 ; copy of one unit source, fingers as drawn
xcbias nbias vss cap_cmim w=10u l=10u ; holds the gates against tail kickback

* MIXERS
xmix_e se1 se1b se0 se0b so1 so1b so0 so0b le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 nbias mep men vdd vss p0 p1 p2 p3 p4 p5 p6 p7 pi_mixer
xmix_d se1 se1b se0 se0b so1 so1b so0 so0b le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 nbias mdp mdn vdd vss p2 p3 p4 p5 p6 p7 p0 p1 pi_mixer

* CML TO CMOS
xcv_e mep men nbias ck_edge vdd vss pi_cml2cmos
xcv_d mdp mdn nbias ck_data vdd vss pi_cml2cmos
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
xdep outn gep te vss sg13_lv_nmos w=4u l=0.13u ng=2 ; half the current of a 6 um pair at a lower density, te stays up
xden outp gen te vss sg13_lv_nmos w=4u l=0.13u ng=2
xdop outn gop to vss sg13_lv_nmos w=4u l=0.13u ng=2
xdon outp gon to vss sg13_lv_nmos w=4u l=0.13u ng=2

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
* The RC of the load, about 0.25 ns against 156 ps between phases, sets the
* interpolation. A shorter one bends the phase over each octant until a step
* goes back at slow, a longer one slows the converter input until its duty
* cycle follows the code.
xrlp vdd outp vss rppd w=2u l=14u ; twice the old length, 0.43 V swing at 240 uA
xrln vdd outn vss rppd w=2u l=14u
xclp outp vss cap_cmim w=8.5u l=8.5u ; half the old area, keeps the load near 0.25 ns
xcln outn vss cap_cmim w=8.5u l=8.5u
.ends pi_mixer

.subckt pi_unit te to l lb nbias vss
xcs src nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3 ; three 4 um fingers as drawn, about 30 uA at typ
xse te l src vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same density as before, leaves src above the knee
xso to lb src vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pi_unit

* 4:1 mux, Gray select 00 01 11 10 picks a b c d, inverted out
.subckt pi_mux4 a b c d s1 s1b s0 s0b y vdd vss
xta1 a m0 s1b s1 vdd vss pi_tg
xtd1 d m0 s1 s1b vdd vss pi_tg
xtb1 b m1 s1b s1 vdd vss pi_tg
xtc1 c m1 s1 s1b vdd vss pi_tg
xt0 m0 m s0b s0 vdd vss pi_tg
xt1 m1 m s0 s0b vdd vss pi_tg
xo m y vdd vss pi_inv wn=1u wp=2u ; 4 um steering gate and 4 fF of line, edge kept near the schematic's
.ends pi_mux4

* CML TO CMOS
* Two amplifiers of opposite polarity each turn the mixer pair into one
* rail-referenced signal. The weak cross-couple pulls their crossings
* together, so the rise of one and the fall of the other set each edge and
* the duty cycle does not follow the trip point of a single inverter.
.subckt pi_cml2cmos inp inn nbias out vdd vss
* The tails are sized at slow_cold, where the converter is slowest and its
* duty cycle rises as the tail current falls. With 2 um pairs, eight 4 um
* fingers hold the extracted duty within 48.6 to 50.8%.
xtla tla nbias vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ; 2.7 units, 91 uA at typ, 63 uA at slow_cold
xina ma inp tla vss sg13_lv_nmos w=2u l=0.13u ng=2 ; scaled with the tail, half the load on the mixer
xinb oa inn tla vss sg13_lv_nmos w=2u l=0.13u ng=2
xlda ma ma vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; mirror, scaled with the pair
xlma oa ma vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xtlb tlb nbias vss vss sg13_lv_nmos w=32u l=0.5u ng=8
xinc mb inn tlb vss sg13_lv_nmos w=2u l=0.13u ng=2
xind ob inp tlb vss sg13_lv_nmos w=2u l=0.13u ng=2
xldb mb mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlmb ob mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xga oa ga vdd vss pi_inv wn=0.6u wp=1.5u ; trip near the middle of 0.12 to 1.08 V
xgb ob gb vdd vss pi_inv wn=0.6u wp=1.5u
xka ga gb vdd vss pi_inv wn=0.65u wp=1.3u ; averages the two paths' edges
xkb gb ga vdd vss pi_inv wn=0.65u wp=1.3u
xoa ga out vdd vss pi_inv wn=1u wp=1.4u ; weak pull-up centres the duty cycle
xob gb outb vdd vss pi_inv wn=1u wp=1.4u ; load match
.ends pi_cml2cmos

* GATES
* Junction areas are left to the model, which computes them from w and ng.
.subckt pi_inv a y vdd vss wn=0.3u wp=0.6u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends pi_inv

.subckt pi_tg a y en enb vdd vss wn=0.5u wp=0.8u
xmn a en y vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp a enb y vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends pi_tg
