* behavioural stand-in, bench only
* the phases are slowed by RC so that a weighted sum of two neighbours interpolates
.subckt pi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g1 g2 g3 g4 g5 rst ck_edge ck_data vdd vss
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
bb5 b5 vss v = v(g5) > 0.6
bb4 b4 vss v = (v(b5) > 0.5) != (v(g4) > 0.6)
bb3 b3 vss v = (v(b4) > 0.5) != (v(g3) > 0.6)
bb2 b2 vss v = (v(b3) > 0.5) != (v(g2) > 0.6)
bb1 b1 vss v = (v(b2) > 0.5) != (v(g1) > 0.6)
bb0 b0 vss v = (v(b1) > 0.5) != (v(g0) > 0.6)
bcode code vss v = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5)
bpair pair vss v = floor(v(code)/8 + 1e-3)
bfrac frac vss v = (v(code) - 8*v(pair)) / 8
bedge medge vss v = (1 - v(frac)) * ((v(pair) < 0.5) * v(s0) + (abs(v(pair) - 1) < 0.5) * v(s1) + (abs(v(pair) - 2) < 0.5) * v(s2) + (abs(v(pair) - 3) < 0.5) * v(s3) + (abs(v(pair) - 4) < 0.5) * v(s4) + (abs(v(pair) - 5) < 0.5) * v(s5) + (abs(v(pair) - 6) < 0.5) * v(s6) + (v(pair) > 6.5) * v(s7))
+ + v(frac) * ((v(pair) < 0.5) * v(s1) + (abs(v(pair) - 1) < 0.5) * v(s2) + (abs(v(pair) - 2) < 0.5) * v(s3) + (abs(v(pair) - 3) < 0.5) * v(s4) + (abs(v(pair) - 4) < 0.5) * v(s5) + (abs(v(pair) - 5) < 0.5) * v(s6) + (abs(v(pair) - 6) < 0.5) * v(s7) + (v(pair) > 6.5) * v(s0))
bdata mdata vss v = (1 - v(frac)) * ((v(pair) < 0.5) * v(s2) + (abs(v(pair) - 1) < 0.5) * v(s3) + (abs(v(pair) - 2) < 0.5) * v(s4) + (abs(v(pair) - 3) < 0.5) * v(s5) + (abs(v(pair) - 4) < 0.5) * v(s6) + (abs(v(pair) - 5) < 0.5) * v(s7) + (abs(v(pair) - 6) < 0.5) * v(s0) + (v(pair) > 6.5) * v(s1))
+ + v(frac) * ((v(pair) < 0.5) * v(s3) + (abs(v(pair) - 1) < 0.5) * v(s4) + (abs(v(pair) - 2) < 0.5) * v(s5) + (abs(v(pair) - 3) < 0.5) * v(s6) + (abs(v(pair) - 4) < 0.5) * v(s7) + (abs(v(pair) - 5) < 0.5) * v(s0) + (abs(v(pair) - 6) < 0.5) * v(s1) + (v(pair) > 6.5) * v(s2))
bcke rawe vss v = v(vdd) / 2 * (1 + tanh(40 * (v(medge) - v(vdd) / 2)))
bckd rawd vss v = v(vdd) / 2 * (1 + tanh(40 * (v(mdata) - v(vdd) / 2)))
re rawe ck_edge 100
rd rawd ck_data 100
ce ck_edge vss 100f
cd ck_data vss 100f
.ends pi
