.subckt vref_dac code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_b0 code_b1 code_b2 code_b3 code_b4 code_b5
+ vref_a vref_b vref_s vdd vss

* LADDER
* 210 rhigh units put tap k at (73 + k)/210 of vdd, so code 32 (vref_s) sits exactly on vdd/2
* and the range is 0.348 to 0.648 vdd, half a step below nominal, at 5.71 mV a step for 1.2 V.
* Units are wide and short to reach about 42 ohm, 8.9 kohm and 0.16 mW in all at typ. Each end
* is one long resistor, sized to 73 and 74 units at typ, and runs about 2% long at slow and -40 C
* because its two contact heads weigh less than those of the units.
xbottom vss t0 vss rhigh w=36u l=81.5u ; 73 units
xr0 t0 t1 vss rhigh w=36u l=1u
xr1 t1 t2 vss rhigh w=36u l=1u
xr2 t2 t3 vss rhigh w=36u l=1u
xr3 t3 t4 vss rhigh w=36u l=1u
xr4 t4 t5 vss rhigh w=36u l=1u
xr5 t5 t6 vss rhigh w=36u l=1u
xr6 t6 t7 vss rhigh w=36u l=1u
xr7 t7 t8 vss rhigh w=36u l=1u
xr8 t8 t9 vss rhigh w=36u l=1u
xr9 t9 t10 vss rhigh w=36u l=1u
xr10 t10 t11 vss rhigh w=36u l=1u
xr11 t11 t12 vss rhigh w=36u l=1u
xr12 t12 t13 vss rhigh w=36u l=1u
xr13 t13 t14 vss rhigh w=36u l=1u
xr14 t14 t15 vss rhigh w=36u l=1u
xr15 t15 t16 vss rhigh w=36u l=1u
xr16 t16 t17 vss rhigh w=36u l=1u
xr17 t17 t18 vss rhigh w=36u l=1u
xr18 t18 t19 vss rhigh w=36u l=1u
xr19 t19 t20 vss rhigh w=36u l=1u
xr20 t20 t21 vss rhigh w=36u l=1u
xr21 t21 t22 vss rhigh w=36u l=1u
xr22 t22 t23 vss rhigh w=36u l=1u
xr23 t23 t24 vss rhigh w=36u l=1u
xr24 t24 t25 vss rhigh w=36u l=1u
xr25 t25 t26 vss rhigh w=36u l=1u
xr26 t26 t27 vss rhigh w=36u l=1u
xr27 t27 t28 vss rhigh w=36u l=1u
xr28 t28 t29 vss rhigh w=36u l=1u
xr29 t29 t30 vss rhigh w=36u l=1u
xr30 t30 t31 vss rhigh w=36u l=1u
xr31 t31 vref_s vss rhigh w=36u l=1u
xr32 vref_s t33 vss rhigh w=36u l=1u
xr33 t33 t34 vss rhigh w=36u l=1u
xr34 t34 t35 vss rhigh w=36u l=1u
xr35 t35 t36 vss rhigh w=36u l=1u
xr36 t36 t37 vss rhigh w=36u l=1u
xr37 t37 t38 vss rhigh w=36u l=1u
xr38 t38 t39 vss rhigh w=36u l=1u
xr39 t39 t40 vss rhigh w=36u l=1u
xr40 t40 t41 vss rhigh w=36u l=1u
xr41 t41 t42 vss rhigh w=36u l=1u
xr42 t42 t43 vss rhigh w=36u l=1u
xr43 t43 t44 vss rhigh w=36u l=1u
xr44 t44 t45 vss rhigh w=36u l=1u
xr45 t45 t46 vss rhigh w=36u l=1u
xr46 t46 t47 vss rhigh w=36u l=1u
xr47 t47 t48 vss rhigh w=36u l=1u
xr48 t48 t49 vss rhigh w=36u l=1u
xr49 t49 t50 vss rhigh w=36u l=1u
xr50 t50 t51 vss rhigh w=36u l=1u
xr51 t51 t52 vss rhigh w=36u l=1u
xr52 t52 t53 vss rhigh w=36u l=1u
xr53 t53 t54 vss rhigh w=36u l=1u
xr54 t54 t55 vss rhigh w=36u l=1u
xr55 t55 t56 vss rhigh w=36u l=1u
xr56 t56 t57 vss rhigh w=36u l=1u
xr57 t57 t58 vss rhigh w=36u l=1u
xr58 t58 t59 vss rhigh w=36u l=1u
xr59 t59 t60 vss rhigh w=36u l=1u
xr60 t60 t61 vss rhigh w=36u l=1u
xr61 t61 t62 vss rhigh w=36u l=1u
xr62 t62 t63 vss rhigh w=36u l=1u
xtop t63 vdd vss rhigh w=36u l=82.6u ; 74 units

* CODE COMPLEMENTS
* minimum inverters, the codes are static
xmp_a0 code_a0b code_a0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_a0 code_a0b code_a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_a1 code_a1b code_a1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_a1 code_a1b code_a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_a2 code_a2b code_a2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_a2 code_a2b code_a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_a3 code_a3b code_a3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_a3 code_a3b code_a3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_a4 code_a4b code_a4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_a4 code_a4b code_a4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_a5 code_a5b code_a5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_a5 code_a5b code_a5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_b0 code_b0b code_b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_b0 code_b0b code_b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_b1 code_b1b code_b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_b1 code_b1b code_b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_b2 code_b2b code_b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_b2 code_b2b code_b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_b3 code_b3b code_b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_b3 code_b3b code_b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_b4 code_b4b code_b4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_b4 code_b4b code_b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_b5 code_b5b code_b5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_b5 code_b5b code_b5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TAP SELECTORS
* A transmission-gate tree needs no decoder and draws no static current. At slow and -40 C a
* minimum gate near mid-rail measures about 51 kohm, so the gates widen towards the output,
* where there are few of them, and the six in series come to about 75 kohm there.
xsel_a
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vref_s t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a0b code_a1b code_a2b code_a3b code_a4b code_a5b
+ vref_a vdd vss vref_dac_tree
xsel_b
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vref_s t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b0b code_b1b code_b2b code_b3b code_b4b code_b5b
+ vref_b vdd vss vref_dac_tree

* HOLD CAPACITORS
xcap_a vref_a vss cap_cmim w=36u l=36u ; 1.9 pF, kickback well below a step
xcap_b vref_b vss cap_cmim w=36u l=36u ; 1.9 pF, kickback well below a step
xcap_s vref_s vss cap_cmim w=52u l=52u ; 4.1 pF, kicked by two samplers
cw_a vref_a vss 20f ; est wire, 200 um M3 to the DQ samplers
cw_b vref_b vss 20f ; est wire, 200 um M3 to the DQ samplers
cw_s vref_s vss 20f ; est wire, 200 um M3 to the DQS samplers

.ends vref_dac


* 64:1 TREE, LSB FIRST
.subckt vref_dac_tree
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ in32 in33 in34 in35 in36 in37 in38 in39 in40 in41 in42 in43 in44 in45 in46 in47
+ in48 in49 in50 in51 in52 in53 in54 in55 in56 in57 in58 in59 in60 in61 in62 in63
+ s0 s1 s2 s3 s4 s5 s0b s1b s2b s3b s4b s5b out vdd vss

xm1_0 in0 in1 s0 s0b l1_0 vdd vss vref_dac_mux wn=2u
xm1_1 in2 in3 s0 s0b l1_1 vdd vss vref_dac_mux wn=2u
xm1_2 in4 in5 s0 s0b l1_2 vdd vss vref_dac_mux wn=2u
xm1_3 in6 in7 s0 s0b l1_3 vdd vss vref_dac_mux wn=2u
xm1_4 in8 in9 s0 s0b l1_4 vdd vss vref_dac_mux wn=2u
xm1_5 in10 in11 s0 s0b l1_5 vdd vss vref_dac_mux wn=2u
xm1_6 in12 in13 s0 s0b l1_6 vdd vss vref_dac_mux wn=2u
xm1_7 in14 in15 s0 s0b l1_7 vdd vss vref_dac_mux wn=2u
xm1_8 in16 in17 s0 s0b l1_8 vdd vss vref_dac_mux wn=2u
xm1_9 in18 in19 s0 s0b l1_9 vdd vss vref_dac_mux wn=2u
xm1_10 in20 in21 s0 s0b l1_10 vdd vss vref_dac_mux wn=2u
xm1_11 in22 in23 s0 s0b l1_11 vdd vss vref_dac_mux wn=2u
xm1_12 in24 in25 s0 s0b l1_12 vdd vss vref_dac_mux wn=2u
xm1_13 in26 in27 s0 s0b l1_13 vdd vss vref_dac_mux wn=2u
xm1_14 in28 in29 s0 s0b l1_14 vdd vss vref_dac_mux wn=2u
xm1_15 in30 in31 s0 s0b l1_15 vdd vss vref_dac_mux wn=2u
xm1_16 in32 in33 s0 s0b l1_16 vdd vss vref_dac_mux wn=2u
xm1_17 in34 in35 s0 s0b l1_17 vdd vss vref_dac_mux wn=2u
xm1_18 in36 in37 s0 s0b l1_18 vdd vss vref_dac_mux wn=2u
xm1_19 in38 in39 s0 s0b l1_19 vdd vss vref_dac_mux wn=2u
xm1_20 in40 in41 s0 s0b l1_20 vdd vss vref_dac_mux wn=2u
xm1_21 in42 in43 s0 s0b l1_21 vdd vss vref_dac_mux wn=2u
xm1_22 in44 in45 s0 s0b l1_22 vdd vss vref_dac_mux wn=2u
xm1_23 in46 in47 s0 s0b l1_23 vdd vss vref_dac_mux wn=2u
xm1_24 in48 in49 s0 s0b l1_24 vdd vss vref_dac_mux wn=2u
xm1_25 in50 in51 s0 s0b l1_25 vdd vss vref_dac_mux wn=2u
xm1_26 in52 in53 s0 s0b l1_26 vdd vss vref_dac_mux wn=2u
xm1_27 in54 in55 s0 s0b l1_27 vdd vss vref_dac_mux wn=2u
xm1_28 in56 in57 s0 s0b l1_28 vdd vss vref_dac_mux wn=2u
xm1_29 in58 in59 s0 s0b l1_29 vdd vss vref_dac_mux wn=2u
xm1_30 in60 in61 s0 s0b l1_30 vdd vss vref_dac_mux wn=2u
xm1_31 in62 in63 s0 s0b l1_31 vdd vss vref_dac_mux wn=2u

xm2_0 l1_0 l1_1 s1 s1b l2_0 vdd vss vref_dac_mux wn=3u
xm2_1 l1_2 l1_3 s1 s1b l2_1 vdd vss vref_dac_mux wn=3u
xm2_2 l1_4 l1_5 s1 s1b l2_2 vdd vss vref_dac_mux wn=3u
xm2_3 l1_6 l1_7 s1 s1b l2_3 vdd vss vref_dac_mux wn=3u
xm2_4 l1_8 l1_9 s1 s1b l2_4 vdd vss vref_dac_mux wn=3u
xm2_5 l1_10 l1_11 s1 s1b l2_5 vdd vss vref_dac_mux wn=3u
xm2_6 l1_12 l1_13 s1 s1b l2_6 vdd vss vref_dac_mux wn=3u
xm2_7 l1_14 l1_15 s1 s1b l2_7 vdd vss vref_dac_mux wn=3u
xm2_8 l1_16 l1_17 s1 s1b l2_8 vdd vss vref_dac_mux wn=3u
xm2_9 l1_18 l1_19 s1 s1b l2_9 vdd vss vref_dac_mux wn=3u
xm2_10 l1_20 l1_21 s1 s1b l2_10 vdd vss vref_dac_mux wn=3u
xm2_11 l1_22 l1_23 s1 s1b l2_11 vdd vss vref_dac_mux wn=3u
xm2_12 l1_24 l1_25 s1 s1b l2_12 vdd vss vref_dac_mux wn=3u
xm2_13 l1_26 l1_27 s1 s1b l2_13 vdd vss vref_dac_mux wn=3u
xm2_14 l1_28 l1_29 s1 s1b l2_14 vdd vss vref_dac_mux wn=3u
xm2_15 l1_30 l1_31 s1 s1b l2_15 vdd vss vref_dac_mux wn=3u

xm3_0 l2_0 l2_1 s2 s2b l3_0 vdd vss vref_dac_mux wn=4u
xm3_1 l2_2 l2_3 s2 s2b l3_1 vdd vss vref_dac_mux wn=4u
xm3_2 l2_4 l2_5 s2 s2b l3_2 vdd vss vref_dac_mux wn=4u
xm3_3 l2_6 l2_7 s2 s2b l3_3 vdd vss vref_dac_mux wn=4u
xm3_4 l2_8 l2_9 s2 s2b l3_4 vdd vss vref_dac_mux wn=4u
xm3_5 l2_10 l2_11 s2 s2b l3_5 vdd vss vref_dac_mux wn=4u
xm3_6 l2_12 l2_13 s2 s2b l3_6 vdd vss vref_dac_mux wn=4u
xm3_7 l2_14 l2_15 s2 s2b l3_7 vdd vss vref_dac_mux wn=4u

xm4_0 l3_0 l3_1 s3 s3b l4_0 vdd vss vref_dac_mux wn=8u
xm4_1 l3_2 l3_3 s3 s3b l4_1 vdd vss vref_dac_mux wn=8u
xm4_2 l3_4 l3_5 s3 s3b l4_2 vdd vss vref_dac_mux wn=8u
xm4_3 l3_6 l3_7 s3 s3b l4_3 vdd vss vref_dac_mux wn=8u

xm5_0 l4_0 l4_1 s4 s4b l5_0 vdd vss vref_dac_mux wn=8u
xm5_1 l4_2 l4_3 s4 s4b l5_1 vdd vss vref_dac_mux wn=8u

xm6_0 l5_0 l5_1 s5 s5b out vdd vss vref_dac_mux wn=8u

.ends vref_dac_tree


* TWO-INPUT TRANSMISSION-GATE MUX, s=1 selects in1
.subckt vref_dac_mux in0 in1 s sb out vdd vss wn=1u
xmn0 in0 sb out vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
xmp0 in0 s out vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={0.68u*wn} ad={0.68u*wn} ps={4*wn+0.68u} pd={4*wn+0.68u} ; twice the nmos, equal near mid-rail
xmn1 in1 s out vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
xmp1 in1 sb out vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={0.68u*wn} ad={0.68u*wn} ps={4*wn+0.68u} pd={4*wn+0.68u}
.ends vref_dac_mux
