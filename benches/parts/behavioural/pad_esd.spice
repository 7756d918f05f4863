* behavioural stand-in, bench only
.subckt pad_esd pad vdd vss
cpad pad vss 200f
.ends pad_esd
