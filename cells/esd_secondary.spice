.subckt esd_secondary pad out vdd vss

* SERIES RESISTOR
xr pad out vss rppd w=4u l=1.4u ; 108 ohm, limits the charged-device current into the clamps

* CLAMPS
xdn vss out dantenna w=1.5u l=1.5u ; about 2 fF, out to vss
xdp out vdd dpantenna w=1.5u l=1.5u ; about 2 fF, vdd to out

.ends esd_secondary
