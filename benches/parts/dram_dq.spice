* READ DRIVER
* No edge filter is placed. The bench's 80 ps PWL at src, seen through 40 ohm
* into the 1 pF and the line's 50 ohm (a 22 ps time constant), already gives the pad
* a finite edge, about 80 ps from 20 to 80% with the PHY termination at the far end.
.subckt dram_dq_read src pad vdd vss
rdrive src pad 40
cpad_up pad vdd 0.5p  ; pad load split between the rails
cpad_down pad vss 0.5p
.ends dram_dq_read

* WRITE TERMINATION
.subckt dram_dq_write pad vdd vss
rterm_up pad vdd 120  ; 60 ohm to VDD/2 with rterm_down
rterm_down pad vss 120
cpad_up pad vdd 0.5p
cpad_down pad vss 0.5p
.ends dram_dq_write
