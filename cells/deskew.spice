.subckt deskew ckin code0 code1 code2 code3 code4 ckout vdd vss

* CODE BUFFERS
xcb0 code0 cb0 vdd vss deskew_inv wn=0.3u wp=0.6u
xcb1 code1 cb1 vdd vss deskew_inv wn=0.3u wp=0.6u
xcb2 code2 cb2 vdd vss deskew_inv wn=0.3u wp=0.6u
xcb3 code3 cb3 vdd vss deskew_inv wn=0.3u wp=0.6u
xcb4 code4 cb4 vdd vss deskew_inv wn=0.3u wp=0.6u
xct2 cb2 ct2 vdd vss deskew_inv wn=0.3u wp=0.6u
xct4 cb4 ct4 vdd vss deskew_inv wn=0.3u wp=0.6u

* LOW THERMOMETER, lo > j
xlo0 cb2 cb1 cb0 lo0 vdd vss deskew_nand3
xlo1 cb2 cb1 lo1 vdd vss deskew_nand2
xlo2 code2 code1 code0 lo2b vdd vss deskew_aoi21
xlo2i lo2b lo2 vdd vss deskew_inv wn=0.3u wp=0.6u
xlo4 cb2 cb1 cb0 lo4 vdd vss deskew_aoi21
xlo5 cb2 cb1 lo5 vdd vss deskew_nor2
xlo6 cb2 cb1 cb0 lo6 vdd vss deskew_nor3

* HIGH THERMOMETER, hi > i
xhi0 cb4 cb3 hi0 vdd vss deskew_nand2
xhi2 cb4 cb3 hi2 vdd vss deskew_nor2

* LINE
* Every load unit hangs one cap on an odd node and one on the even node after it.
* Rise and fall at the output then gain the same delay, whatever the inverter ratio.
xl1 ckin n1 vdd vss deskew_inv wn=0.5u wp=1u
xl2 n1 n2 vdd vss deskew_inv wn=0.5u wp=1u
xl3 n2 n3 vdd vss deskew_inv wn=0.5u wp=1u
xl4 n3 n4 vdd vss deskew_inv wn=0.5u wp=1u
xl5 n4 n5 vdd vss deskew_inv wn=0.5u wp=1u
xl6 n5 n6 vdd vss deskew_inv wn=0.5u wp=1u
xl7 n6 n7 vdd vss deskew_inv wn=0.5u wp=1u
xl8 n7 n8 vdd vss deskew_inv wn=0.5u wp=1u
xo1 n8 n9 vdd vss deskew_inv wn=0.5u wp=1u
xo2 n9 ckout vdd vss deskew_inv wn=1u wp=2u ; drives the clk_buf input

* LOAD UNITS
* Unit k sits on pair k mod 4, so every pair carries at most eight units.
* thermometer bit 8i+j = hi_i or (hi_(i-1) and lo_j)
xu0 hi0 vdd lo0 n1 n2 vss deskew_unit
xu1 hi0 vdd lo1 n3 n4 vss deskew_unit
xu2 hi0 vdd lo2 n5 n6 vss deskew_unit
xu3 hi0 vdd ct2 n7 n8 vss deskew_unit
xu4 hi0 vdd lo4 n1 n2 vss deskew_unit
xu5 hi0 vdd lo5 n3 n4 vss deskew_unit
xu6 hi0 vdd lo6 n5 n6 vss deskew_unit
xu7 hi0 vdd vss n7 n8 vss deskew_unit
xu8 ct4 hi0 lo0 n1 n2 vss deskew_unit
xu9 ct4 hi0 lo1 n3 n4 vss deskew_unit
xu10 ct4 hi0 lo2 n5 n6 vss deskew_unit
xu11 ct4 hi0 ct2 n7 n8 vss deskew_unit
xu12 ct4 hi0 lo4 n1 n2 vss deskew_unit
xu13 ct4 hi0 lo5 n3 n4 vss deskew_unit
xu14 ct4 hi0 lo6 n5 n6 vss deskew_unit
xu15 ct4 hi0 vss n7 n8 vss deskew_unit
xu16 hi2 ct4 lo0 n1 n2 vss deskew_unit
xu17 hi2 ct4 lo1 n3 n4 vss deskew_unit
xu18 hi2 ct4 lo2 n5 n6 vss deskew_unit
xu19 hi2 ct4 ct2 n7 n8 vss deskew_unit
xu20 hi2 ct4 lo4 n1 n2 vss deskew_unit
xu21 hi2 ct4 lo5 n3 n4 vss deskew_unit
xu22 hi2 ct4 lo6 n5 n6 vss deskew_unit
xu23 hi2 ct4 vss n7 n8 vss deskew_unit
xu24 vss hi2 lo0 n1 n2 vss deskew_unit
xu25 vss hi2 lo1 n3 n4 vss deskew_unit
xu26 vss hi2 lo2 n5 n6 vss deskew_unit
xu27 vss hi2 ct2 n7 n8 vss deskew_unit
xu28 vss hi2 lo4 n1 n2 vss deskew_unit
xu29 vss hi2 lo5 n3 n4 vss deskew_unit
xu30 vss hi2 lo6 n5 n6 vss deskew_unit

cw_ckout ckout vss 2f ; est wire, 20 um M2 to clk_buf
.ends deskew

* LOAD UNIT
* Each cap returns to vss through hi, or through hprev and lo in series, so the
* switch network is the thermometer decoder and no gate is spent per unit.
.subckt deskew_unit hi hprev lo odd even vss
xcodd odd bodd cap_cmim w=1.2u l=1.2u ; smallest cap, near 4 ps a unit at fast
xceven even beven cap_cmim w=1.2u l=1.2u
xrow_odd bodd hi vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcol_odd bodd hprev modd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; series pair matches the row switch
xbit_odd modd lo vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_even beven hi vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcol_even beven hprev meven vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbit_even meven lo vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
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
