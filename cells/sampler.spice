.subckt sampler inp inn ck q qb vdd vss

* CLOCKED TAIL
xmtail tail ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets the integration current

* INPUT PAIR
xminp dp inp tail vss sg13_lv_nmos w=2.4u l=0.3u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 0.72 um2 for 8 mV sigma
xminn dn inn tail vss sg13_lv_nmos w=2.4u l=0.3u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; matches xminp

* REGENERATIVE LATCH
* xp falls when inp is above inn
xmnp xp xn dp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; regeneration gm
xmnn xn xp dn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; regeneration gm
xmpp xp xn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the losing side
xmpn xn xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the losing side

* PRECHARGE
xmrp xp ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; resets xp within 150 ps
xmrn xn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; resets xn within 150 ps
xmrdp dp ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clears decision memory on dp
xmrdn dn ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clears decision memory on dn

* SR LATCH
* Both NAND inputs idle high during precharge, so q and qb hold the last decision.
xmsp1 q xp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives a demux input and wire
xmsp2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives a demux input and wire
xmsn1 q xp sq vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; stacked pair
xmsn2 sq qb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; stacked pair
xmsp3 qb xn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; mirrors the q side
xmsp4 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; mirrors the q side
xmsn3 qb xn sqb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; mirrors the q side
xmsn4 sqb q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; mirrors the q side

.ends sampler
