.subckt dq_drv din oe odt pad vdd vss

* INPUT BUFFER
* ng>1 devices carry totals for the shared layout: 0.34u diffusions, ng/2 drain and ng/2+1 source strips
xmp_in1 din1 din vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small load for the mux2
xmn_in1 din1 din vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_in2 din2 din1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn_in2 din2 din1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmp_in3 dinb din2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u ; drives twelve leg gates, about 110 fF
xmn_in3 dinb din2 vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
cw_dinb dinb vss 10f ; est wire, 100 um M2 along the leg array

* CONTROL DECODE
xmp_oe oeb oe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_oe oeb oe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_odt odtb odt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_odt odtb odt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* term = !oe & odt
xmp_term1 term_mid oe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_term2 term odtb term_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_term1 term oe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_term2 term odtb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_termb termb term vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_termb termb term vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEGS
* legs 0 and 1 also form the read termination
xleg0 dinb oe oeb term termb pad vdd vss dq_drv_term_leg
xleg1 dinb oe oeb term termb pad vdd vss dq_drv_term_leg
xleg2 dinb oe oeb pad vdd vss dq_drv_leg
xleg3 dinb oe oeb pad vdd vss dq_drv_leg
xleg4 dinb oe oeb pad vdd vss dq_drv_leg
xleg5 dinb oe oeb pad vdd vss dq_drv_leg
cw_pad pad vss 15f ; est wire, leg resistors to pad, 80 um M5

.ends dq_drv


* 240 OHM OUTPUT STAGE
.subckt dq_drv_out pg ng pad vdd vss
xmp pu pg vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=11.9p ad=9.52p ps=73.4u pd=58.72u ; about 37 ohm, a sixth of the leg
xmn pd ng vss vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u ; about 36 ohm, a sixth of the leg
xrp pu pad vss rppd w=4u l=2.85u ; 202 ohm, sets most of the leg
xrn pd pad vss rppd w=4u l=2.85u ; 202 ohm, sets most of the leg
.ends dq_drv_out


* DRIVE-ONLY LEG
.subckt dq_drv_leg dinb oe oeb pad vdd vss

* pull-up, up = !dinb & oe
xmp_u1 up_mid dinb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmp_u2 up oeb up_mid vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn_u1 up dinb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_u2 up oeb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_pg pg up vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; drives the output pmos gate
xmn_pg pg up vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pull-down, dnb = !(dinb & oe)
xmp_d1 dnb dinb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmp_d2 dnb oe vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn_d1 dnb dinb dn_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_d2 dn_mid oe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_ng ng dnb vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; drives the output nmos gate
xmn_ng ng dnb vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u

xout pg ng pad vdd vss dq_drv_out
.ends dq_drv_leg


* DRIVE AND TERMINATION LEG
.subckt dq_drv_term_leg dinb oe oeb term termb pad vdd vss

* pull-up, up = (!dinb & oe) | term
xmp_u1 up_mid dinb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmp_u2 up oeb up_mid vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmp_u3 up termb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_u1 up dinb up_low vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_u2 up oeb up_low vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_u3 up_low termb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_pg pg up vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; drives the output pmos gate
xmn_pg pg up vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pull-down, dnb = !((dinb & oe) | term)
xmp_d1 dn_high dinb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmp_d2 dn_high oe vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmp_d3 dnb term dn_high vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn_d1 dnb dinb dn_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_d2 dn_mid oe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_d3 dnb term vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ng ng dnb vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; drives the output nmos gate
xmn_ng ng dnb vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u

xout pg ng pad vdd vss dq_drv_out
.ends dq_drv_term_leg
