.subckt pad_esd pad vdd vss

* ESD CLAMPS
* At pad = vdd/2 (1.2 V) the models give cj0*area/(1+V/vj)^m of 30.5 fF/1.236 = 24.7 fF (diodevdd_mod)
* and 33.0 fF/1.213 = 27.2 fF (diodevss_mod), 51.9 fF for the pair
xdup vdd pad vss diodevdd_2kv ; 2 kV HBM, pad to vdd
xddn vdd pad vss diodevss_2kv ; 2 kV HBM, vss to pad

* PAD METAL
* The kit's bondpad model is empty, so the metal is a written estimate that brings the pad to
* 200 fF at vdd/2: 200 fF - 51.9 fF of diodes = 148 fF
cpad pad vss 148f ; est pad metal

.ends pad_esd
