.subckt phases s0 s1 s2 s3 s4 s5 s6 s7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* SOURCE IMPEDANCE
rs0 s0 a0 100
rs1 s1 a1 100
rs2 s2 a2 100
rs3 s3 a3 100
rs4 s4 a4 100
rs5 s5 a5 100
rs6 s6 a6 100
rs7 s7 a7 100

* CHAINS
xfirst0 a0 b0 vdd vss phases_inv wn=0.5u wp=1u ; fan-out near 3
xfirst1 a1 b1 vdd vss phases_inv wn=0.5u wp=1u
xfirst2 a2 b2 vdd vss phases_inv wn=0.5u wp=1u
xfirst3 a3 b3 vdd vss phases_inv wn=0.5u wp=1u
xfirst4 a4 b4 vdd vss phases_inv wn=0.5u wp=1u
xfirst5 a5 b5 vdd vss phases_inv wn=0.5u wp=1u
xfirst6 a6 b6 vdd vss phases_inv wn=0.5u wp=1u
xfirst7 a7 b7 vdd vss phases_inv wn=0.5u wp=1u
xlast0 b0 ph0 vdd vss phases_inv wn=1.2u wp=2.4u ; 35 to 39 ps edges at typ, near clk_buf's 34 ps
xlast1 b1 ph1 vdd vss phases_inv wn=1.2u wp=2.4u
xlast2 b2 ph2 vdd vss phases_inv wn=1.2u wp=2.4u
xlast3 b3 ph3 vdd vss phases_inv wn=1.2u wp=2.4u
xlast4 b4 ph4 vdd vss phases_inv wn=1.2u wp=2.4u
xlast5 b5 ph5 vdd vss phases_inv wn=1.2u wp=2.4u
xlast6 b6 ph6 vdd vss phases_inv wn=1.2u wp=2.4u
xlast7 b7 ph7 vdd vss phases_inv wn=1.2u wp=2.4u

* WIRES TO THE PI
* The runs from the phase generator differ in length, so the phases are not
* exactly 45 degrees apart at the PI pins: -1.5 to +2.2 ps against ph0 at typ.
* The pi bench prints the largest error at each corner.
cw_ph0 ph0 vss 10f ; est wire, 100 um M3
cw_ph1 ph1 vss 11f ; est wire, 110 um M3
cw_ph2 ph2 vss 9f ; est wire, 90 um M3
cw_ph3 ph3 vss 11.5f ; est wire, 115 um M3
cw_ph4 ph4 vss 9.5f ; est wire, 95 um M3
cw_ph5 ph5 vss 10.5f ; est wire, 105 um M3
cw_ph6 ph6 vss 9f ; est wire, 90 um M3
cw_ph7 ph7 vss 11f ; est wire, 110 um M3
.ends phases

* Junction areas follow as=ad=w*0.34u, ps=pd=2*(w+0.34u).
.subckt phases_inv a y vdd vss wn=0.5u wp=1u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends phases_inv
