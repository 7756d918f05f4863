* behavioural stand-in, bench only
* the phases are slowed by RC so that a weighted sum of two neighbours interpolates
.subckt pi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 le0 le1 le2 le3 le4 le5 le6 le7 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7
+ se1 se1b se0 se0b so1 so1b so0 so0b ck_edge ck_data vdd vss
r0 ph0 s0 1k
r1 ph1 s1 1k
r2 ph2 s2 1k
r3 ph3 s3 1k
r4 ph4 s4 1k
r5 ph5 s5 1k
r6 ph6 s6 1k
r7 ph7 s7 1k
c0 s0 vss 120f
c1 s1 vss 120f
c2 s2 vss 120f
c3 s3 vss 120f
c4 s4 vss 120f
c5 s5 vss 120f
c6 s6 vss 120f
c7 s7 vss 120f
bweight weight vss v = (v(le0) > v(vdd) / 2) + (v(le1) > v(vdd) / 2) + (v(le2) > v(vdd) / 2) + (v(le3) > v(vdd) / 2) + (v(le4) > v(vdd) / 2) + (v(le5) > v(vdd) / 2) + (v(le6) > v(vdd) / 2) + (v(le7) > v(vdd) / 2)
* pair indices from the Gray selects
beven even vss v = 2 * (v(se1) > v(vdd) / 2) + ((v(se1) > v(vdd) / 2) != (v(se0) > v(vdd) / 2))
bodd odd vss v = 2 * (v(so1) > v(vdd) / 2) + ((v(so1) > v(vdd) / 2) != (v(so0) > v(vdd) / 2))
bedge medge vss v = v(weight) / 8 * ((abs(v(even) - 0) < 0.5) * v(s0) + (abs(v(even) - 1) < 0.5) * v(s2) + (abs(v(even) - 2) < 0.5) * v(s4) + (abs(v(even) - 3) < 0.5) * v(s6))
+ + (1 - v(weight) / 8) * ((abs(v(odd) - 0) < 0.5) * v(s1) + (abs(v(odd) - 1) < 0.5) * v(s3) + (abs(v(odd) - 2) < 0.5) * v(s5) + (abs(v(odd) - 3) < 0.5) * v(s7))
bdata mdata vss v = v(weight) / 8 * ((abs(v(even) - 0) < 0.5) * v(s2) + (abs(v(even) - 1) < 0.5) * v(s4) + (abs(v(even) - 2) < 0.5) * v(s6) + (abs(v(even) - 3) < 0.5) * v(s0))
+ + (1 - v(weight) / 8) * ((abs(v(odd) - 0) < 0.5) * v(s3) + (abs(v(odd) - 1) < 0.5) * v(s5) + (abs(v(odd) - 2) < 0.5) * v(s7) + (abs(v(odd) - 3) < 0.5) * v(s1))
bcke rawe vss v = v(vdd) / 2 * (1 + tanh(40 * (v(medge) - v(vdd) / 2)))
bckd rawd vss v = v(vdd) / 2 * (1 + tanh(40 * (v(mdata) - v(vdd) / 2)))
re rawe ck_edge 100
rd rawd ck_data 100
ce ck_edge vss 100f
cd ck_data vss 100f
.ends pi
