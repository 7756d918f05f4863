.subckt dq_drv din oe odt pad vdd vss

* INPUT BUFFER
* ng>1 devices carry totals for the shared layout: 0.34u diffusions, ng/2 drain and ng/2+1 source strips
xmp_in1 din1 din vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; light load for the mux2
xmn_in1 din1 din vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmp_in2 din2 din1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_in2 din2 din1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_in3 dinb din2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; drives the six leg inputs, about 70 fF
xmn_in3 dinb din2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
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
* any_on = oe | odt, none_on its complement
xmp_none1 none_mid oe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_none2 none_on odt none_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_none1 none_on oe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_none2 none_on odt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_any any_on none_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_any any_on none_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEGS
* legs 0 and 1 also form the read termination
xleg0 dinb term termb any_on none_on pad vdd vss dq_drv_term_leg
xleg1 dinb term termb any_on none_on pad vdd vss dq_drv_term_leg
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
xmp_x x dinb vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmn_x x dinb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos gate, pg = !(xu & en_up)
xmp_pg1 pg x vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; turns the output pmos off ahead of the nmos
xmp_pg2 pg oe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_pg1 pg x pg_mid vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn_pg2 pg_mid oe vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* nmos gate, ng = !(xd | en_dnb)
xmp_ng1 ng_mid oeb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmp_ng2 ng x ng_mid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmn_ng1 ng x vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; turns the output nmos off ahead of the pmos
xmn_ng2 ng oeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xout pg ng pad vdd vss dq_drv_out
.ends dq_drv_leg


* DRIVE AND TERMINATION LEG
.subckt dq_drv_term_leg dinb term termb any_on none_on pad vdd vss

* xu = !dinb | term
xmp_xu1 xu dinb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_xu2 xu termb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn_xu1 xu dinb xu_mid vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn_xu2 xu_mid termb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* xd = !dinb & !term
xmp_xd1 xd_mid term vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_xd2 xd dinb xd_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_xd1 xd dinb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_xd2 xd term vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos gate, pg = !(xu & en_up)
xmp_pg1 pg xu vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; turns the output pmos off ahead of the nmos
xmp_pg2 pg any_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_pg1 pg xu pg_mid vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn_pg2 pg_mid any_on vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* nmos gate, ng = !(xd | en_dnb)
xmp_ng1 ng_mid none_on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmp_ng2 ng xd ng_mid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmn_ng1 ng xd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; turns the output nmos off ahead of the pmos
xmn_ng2 ng none_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xout pg ng pad vdd vss dq_drv_out
.ends dq_drv_term_leg
