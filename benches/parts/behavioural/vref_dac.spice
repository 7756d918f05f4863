* behavioural stand-in, bench only
.subckt vref_dac code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 vref_a vref_b vref_s vdd vss
ba rawa vss v = v(vdd) * (0.35 + 0.3/63 * ((v(code_a0) > 0.6) + 2*(v(code_a1) > 0.6) + 4*(v(code_a2) > 0.6) + 8*(v(code_a3) > 0.6) + 16*(v(code_a4) > 0.6) + 32*(v(code_a5) > 0.6)))
bb rawb vss v = v(vdd) * (0.35 + 0.3/63 * ((v(code_b0) > 0.6) + 2*(v(code_b1) > 0.6) + 4*(v(code_b2) > 0.6) + 8*(v(code_b3) > 0.6) + 16*(v(code_b4) > 0.6) + 32*(v(code_b5) > 0.6)))
bs raws vss v = v(vdd) / 2
ra rawa vref_a 2k
rb rawb vref_b 2k
rs raws vref_s 2k
ca vref_a vss 1p
cb vref_b vss 1p
cs vref_s vss 1p
.ends vref_dac
