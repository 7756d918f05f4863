.subckt deskew ckin code0 code1 code2 code3 code4 ckout vdd vss

* CODE BUFFERS
xcb0 code0 cb0 vdd vss deskew_inv
xcb1 code1 cb1 vdd vss deskew_inv
xcb2 code2 cb2 vdd vss deskew_inv
xcb3 code3 cb3 vdd vss deskew_inv
xcb4 code4 cb4 vdd vss deskew_inv
xct0 cb0 ct0 vdd vss deskew_inv
xct1 cb1 ct1 vdd vss deskew_inv
xct2 cb2 ct2 vdd vss deskew_inv
xct3 cb3 ct3 vdd vss deskew_inv
xct4 cb4 ct4 vdd vss deskew_inv

* LOW THERMOMETER, lob_j = not (code[2:0] > j)
xlob0 ct2 ct1 ct0 lob0 vdd vss deskew_nor3
xlob1 ct2 ct1 lob1 vdd vss deskew_nor2
xlob2 ct2 ct1 ct0 lob2 vdd vss deskew_aoi21
xlob4 ct1 ct0 ct2 lob4 vdd vss deskew_oai21
xlob5 ct2 ct1 lob5 vdd vss deskew_nand2
xlob6 ct2 ct1 ct0 lob6 vdd vss deskew_nand3

* HIGH THERMOMETER, hib_i = not (code[4:3] > i)
xhib0 ct4 ct3 hib0 vdd vss deskew_nor2
xhib2 ct4 ct3 hib2 vdd vss deskew_nand2
xhi0 hib0 hi0 vdd vss deskew_inv
xhi2 hib2 hi2 vdd vss deskew_inv

* UNIT SELECT, unit 8i+j on when hi_i or (hi_(i-1) and lo_j)
xs0 lob0 hib0 sel0 vdd vss deskew_nand2
xs1 lob1 hib0 sel1 vdd vss deskew_nand2
xs2 lob2 hib0 sel2 vdd vss deskew_nand2
xs3 cb2 hib0 sel3 vdd vss deskew_nand2
xs4 lob4 hib0 sel4 vdd vss deskew_nand2
xs5 lob5 hib0 sel5 vdd vss deskew_nand2
xs6 lob6 hib0 sel6 vdd vss deskew_nand2
xs8 hib0 lob0 cb4 sel8 vdd vss deskew_oai21
xs9 hib0 lob1 cb4 sel9 vdd vss deskew_oai21
xs10 hib0 lob2 cb4 sel10 vdd vss deskew_oai21
xs11 hib0 cb2 cb4 sel11 vdd vss deskew_oai21
xs12 hib0 lob4 cb4 sel12 vdd vss deskew_oai21
xs13 hib0 lob5 cb4 sel13 vdd vss deskew_oai21
xs14 hib0 lob6 cb4 sel14 vdd vss deskew_oai21
xs16 cb4 lob0 hib2 sel16 vdd vss deskew_oai21
xs17 cb4 lob1 hib2 sel17 vdd vss deskew_oai21
xs18 cb4 lob2 hib2 sel18 vdd vss deskew_oai21
xs19 cb4 cb2 hib2 sel19 vdd vss deskew_oai21
xs20 cb4 lob4 hib2 sel20 vdd vss deskew_oai21
xs21 cb4 lob5 hib2 sel21 vdd vss deskew_oai21
xs22 cb4 lob6 hib2 sel22 vdd vss deskew_oai21
xs24 hib2 lob0 sel24 vdd vss deskew_nor2
xs25 hib2 lob1 sel25 vdd vss deskew_nor2
xs26 hib2 lob2 sel26 vdd vss deskew_nor2
xs27 hib2 cb2 sel27 vdd vss deskew_nor2
xs28 hib2 lob4 sel28 vdd vss deskew_nor2
xs29 hib2 lob5 sel29 vdd vss deskew_nor2
xs30 hib2 lob6 sel30 vdd vss deskew_nor2

* LINE
* Every load unit hangs one cap on an odd node and one on the even node after it.
* Rise and fall at the output then gain the same delay, whatever the inverter ratio.
xl1 ckin n1 vdd vss deskew_inv wn=1u wp=2u ; near 2 ps/fF, sets the unit step
xl2 n1 n2 vdd vss deskew_inv wn=1u wp=2u
xl3 n2 n3 vdd vss deskew_inv wn=1u wp=2u
xl4 n3 n4 vdd vss deskew_inv wn=1u wp=2u
xl5 n4 n5 vdd vss deskew_inv wn=1u wp=2u
xl6 n5 n6 vdd vss deskew_inv wn=1u wp=2u
xl7 n6 n7 vdd vss deskew_inv wn=1u wp=2u
xl8 n7 n8 vdd vss deskew_inv wn=1u wp=2u
xo1 n8 n9 vdd vss deskew_inv wn=1u wp=2u
xo2 n9 ckout vdd vss deskew_inv wn=1u wp=2u ; drives the clk_buf input

* LOAD UNITS
* Unit k sits on pair k mod 4, so every pair carries at most eight units.
xu0 n1 n2 sel0 vss deskew_unit
xu1 n3 n4 sel1 vss deskew_unit
xu2 n5 n6 sel2 vss deskew_unit
xu3 n7 n8 sel3 vss deskew_unit
xu4 n1 n2 sel4 vss deskew_unit
xu5 n3 n4 sel5 vss deskew_unit
xu6 n5 n6 sel6 vss deskew_unit
xu7 n7 n8 hi0 vss deskew_unit
xu8 n1 n2 sel8 vss deskew_unit
xu9 n3 n4 sel9 vss deskew_unit
xu10 n5 n6 sel10 vss deskew_unit
xu11 n7 n8 sel11 vss deskew_unit
xu12 n1 n2 sel12 vss deskew_unit
xu13 n3 n4 sel13 vss deskew_unit
xu14 n5 n6 sel14 vss deskew_unit
xu15 n7 n8 ct4 vss deskew_unit
xu16 n1 n2 sel16 vss deskew_unit
xu17 n3 n4 sel17 vss deskew_unit
xu18 n5 n6 sel18 vss deskew_unit
xu19 n7 n8 sel19 vss deskew_unit
xu20 n1 n2 sel20 vss deskew_unit
xu21 n3 n4 sel21 vss deskew_unit
xu22 n5 n6 sel22 vss deskew_unit
xu23 n7 n8 hi2 vss deskew_unit
xu24 n1 n2 sel24 vss deskew_unit
xu25 n3 n4 sel25 vss deskew_unit
xu26 n5 n6 sel26 vss deskew_unit
xu27 n7 n8 sel27 vss deskew_unit
xu28 n1 n2 sel28 vss deskew_unit
xu29 n3 n4 sel29 vss deskew_unit
xu30 n5 n6 sel30 vss deskew_unit

cw_n1 n1 vss 2f ; est wire, 20 um along eight caps
cw_n2 n2 vss 2f ; est wire, 20 um along eight caps
cw_n3 n3 vss 2f ; est wire, 20 um along eight caps
cw_n4 n4 vss 2f ; est wire, 20 um along eight caps
cw_n5 n5 vss 2f ; est wire, 20 um along eight caps
cw_n6 n6 vss 2f ; est wire, 20 um along eight caps
cw_n7 n7 vss 2f ; est wire, 20 um along eight caps
cw_n8 n8 vss 2f ; est wire, 20 um along eight caps
cw_ckout ckout vss 2f ; est wire, 20 um M2 to clk_buf
.ends deskew

* LOAD UNIT
* The switch sits on the bottom plate, so an off unit leaves only the cap in
* series with one small drain on the line.
.subckt deskew_unit odd even sel vss
xcodd odd bodd cap_cmim w=1.26u l=1.26u ; 2.6 fF, 8 ps a unit at fast
xceven even beven cap_cmim w=1.26u l=1.26u
xsodd bodd sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small drain keeps the off load low
xseven beven sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends deskew_unit

* GATES
* Junction areas follow as=ad=w*0.34u, ps=pd=2*(w+0.34u) for every device.
.subckt deskew_inv a y vdd vss wn=0.3u wp=0.6u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends deskew_inv

* y = not (a or (b and c))
.subckt deskew_aoi21 a b c y vdd vss wn=0.3u wp=0.6u
xmpa pm a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc nm c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends deskew_aoi21

* y = not ((a or b) and c)
.subckt deskew_oai21 a b c y vdd vss wn=0.3u wp=0.6u
xmpa y a pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb pm b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc nm c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends deskew_oai21

.subckt deskew_nand2 a b y vdd vss wn=0.3u wp=0.6u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb nm b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends deskew_nand2

.subckt deskew_nand3 a b c y vdd vss wn=0.3u wp=0.6u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc n2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends deskew_nand3

.subckt deskew_nor2 a b y vdd vss wn=0.3u wp=0.6u
xmpa pm a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends deskew_nor2

.subckt deskew_nor3 a b c y vdd vss wn=0.3u wp=0.6u
xmpa p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb p2 b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpc y c p2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends deskew_nor3
