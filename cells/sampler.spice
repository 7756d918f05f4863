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

* KICKBACK CANCELLATION
* Each dummy gives back about the channel charge that its input device draws when
* the tail switches on. Without them a 1 kohm reference feed put the trip point 4 mV low.
xmkp ck inp ck vss sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; trip within 1.5 mV of zero with 1 kohm feed
xmkn ck inn ck vss sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xmkp

* PRECHARGE
xmrp xp ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; resets xp within 150 ps
xmrn xn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; resets xn within 150 ps
xmrdp dp ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clears decision memory on dp
xmrdn dn ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clears decision memory on dn

* OUTPUT BUFFERS
* The SR gates must not load xp and xn directly. Their input capacitance follows the
* held state and gave the latch a hysteresis of several mV.
xmbp1 sp xp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; light, equal load on xp
xmbn1 sp xp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; light, equal load on xp
xmbp2 sn xn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; light, equal load on xn
xmbn2 sn xn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; light, equal load on xn

* SR LATCH
* Both set inputs idle low during precharge, so q and qb hold the last decision.
xmsp1 pq sn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; stacked pull-up, drives a demux input and wire
xmsp2 q qb pq vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; stacked pull-up, drives a demux input and wire
xmsn1 q sn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmsn2 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmsp3 pqb sp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; mirrors the q side
xmsp4 qb q pqb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; mirrors the q side
xmsn3 qb sp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmsn4 qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends sampler
