.subckt vref_dac code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_b0 code_b1 code_b2 code_b3 code_b4 code_b5
+ vref_a vref_b vref_s vdd vss

* LADDER
* 210 rhigh units in four sections put vlow at 73/210 and vhigh at 137/210 of vdd and vref_s
* exactly on vdd/2, so code k sits at (73 + k)/210 of vdd, 5.71 mV a step for 1.2 V. About
* 8.9 kohm and 0.16 mW in all at typ. Each section is one resistor sized to its units at typ,
* and code 0 stays at 0.3485 of vdd from slow at -40 C to fast.
xbottom vss vlow vss rhigh w=36u l=81.5u ; 73 units
xlower vlow vref_s vss rhigh w=36u l=35.66u ; 32 units
xupper vref_s vhigh vss rhigh w=36u l=35.66u ; 32 units
xtop vhigh vdd vss rhigh w=36u l=81.5u ; 73 units

* R-2R SELECTORS
* Each output is a 6-bit R-2R network between vlow and vhigh. Its 100 kohm keeps the load on
* the ladder taps near 1 uA, and with the hold capacitor it settles in a few time constants
* of 190 ns. Every leg switches to vhigh through a pmos and to vlow through an nmos, each with
* at least 0.74 V of gate drive at 1.14 V, so no switch sits near mid-rail.
xr2r_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 vlow vhigh vref_a vdd vss vref_dac_r2r
xr2r_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 vlow vhigh vref_b vdd vss vref_dac_r2r

* HOLD CAPACITORS
xcap_a vref_a vss cap_cmim w=36u l=36u ; 1.9 pF, kickback well below a step
xcap_b vref_b vss cap_cmim w=36u l=36u ; 1.9 pF, kickback well below a step
xcap_s vref_s vss cap_cmim w=52u l=52u ; 4.1 pF, kicked by two samplers
cw_a vref_a vss 20f ; est wire, 200 um M3 to the DQ samplers
cw_b vref_b vss 20f ; est wire, 200 um M3 to the DQ samplers
cw_s vref_s vss 20f ; est wire, 200 um M3 to the DQS samplers

.ends vref_dac


* 6-BIT R-2R, LSB AT n0
.subckt vref_dac_r2r c0 c1 c2 c3 c4 c5 vlow vhigh out vdd vss
xterm n0 vlow vss rhigh w=1u l=146.6u ; 2R, 200 kohm
xleg0 n0 s0 vss rhigh w=1u l=146.6u ; 2R
xmi0p c0b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi0n c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms0p s0 c0b vhigh vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small against the 200 kohm leg
xms0n s0 c0b vlow vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xser0 n0 n1 vss rhigh w=1u l=73.2u ; R, 100 kohm
xleg1 n1 s1 vss rhigh w=1u l=146.6u ; 2R
xmi1p c1b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi1n c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms1p s1 c1b vhigh vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small against the 200 kohm leg
xms1n s1 c1b vlow vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xser1 n1 n2 vss rhigh w=1u l=73.2u ; R, 100 kohm
xleg2 n2 s2 vss rhigh w=1u l=146.6u ; 2R
xmi2p c2b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2n c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms2p s2 c2b vhigh vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small against the 200 kohm leg
xms2n s2 c2b vlow vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xser2 n2 n3 vss rhigh w=1u l=73.2u ; R, 100 kohm
xleg3 n3 s3 vss rhigh w=1u l=146.6u ; 2R
xmi3p c3b c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi3n c3b c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms3p s3 c3b vhigh vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small against the 200 kohm leg
xms3n s3 c3b vlow vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xser3 n3 n4 vss rhigh w=1u l=73.2u ; R, 100 kohm
xleg4 n4 s4 vss rhigh w=1u l=146.6u ; 2R
xmi4p c4b c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi4n c4b c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms4p s4 c4b vhigh vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small against the 200 kohm leg
xms4n s4 c4b vlow vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xser4 n4 out vss rhigh w=1u l=73.2u ; R, 100 kohm
xleg5 out s5 vss rhigh w=1u l=146.6u ; 2R
xmi5p c5b c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi5n c5b c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms5p s5 c5b vhigh vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small against the 200 kohm leg
xms5n s5 c5b vlow vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vref_dac_r2r
