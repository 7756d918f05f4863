.subckt sampler inp inn ck q qb vdd vss

* PREAMP CLOCK
xmckp ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives two pmos tails and two resets
xmckn ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CLOCKED TAIL
* At slow and -40 C 4 um resolves 45 ps sooner than 2 um, and 6 um gains nothing more.
xmtail tail ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS INPUT PAIR
* Carries the decision from mid-rail up. At slow and -40 C a 0.40 V reference leaves it off.
* The 0.2 um length gives about twice the current of 0.3 um for the same gate area and sigma.
xminp dp inp tail vss sg13_lv_nmos w=3.6u l=0.2u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u ; 0.72 um2, 6.5 mV sigma
xminn dn inn tail vss sg13_lv_nmos w=3.6u l=0.2u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u ; matches xminp

* PMOS PREAMP
* Carries the decision from mid-rail down. During evaluation ap and an charge from vss at a rate
* set by the pmos pair, and the slower of them pulls its side's integration node down less,
* so inp above inn still makes dp fall first. Once both reach vdd the pair draws no current.
xmptail ptail ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpinp ap inp ptail ptail sg13_lv_pmos w=2.7u l=0.2u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; 0.54 um2, 4.2 mV sigma, own well
xmpinn an inn ptail ptail sg13_lv_pmos w=2.7u l=0.2u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; matches xmpinp
xmrap ap ckb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmran an ckb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmcp dn ap tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inp side of the preamp drives the dn side
xmcn dp an tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REGENERATIVE LATCH
* xp falls when inp is above inn. At 1.14 V and -40 C the latch regenerates near 0.6 V, where
* Vtn + |Vtp| leaves both pairs close to threshold. Its own devices are most of the load on
* xp and xn there, so the nmos pair is kept narrow: 0.7 um resolves 15 to 30 ps sooner than 1 um.
xmnp xp xn dp vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; regeneration gm
xmnn xn xp dn vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; regeneration gm
xmpp xp xn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; restores the losing side
xmpn xn xp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; restores the losing side

* KICKBACK CANCELLATION
* Each dummy gives back about the channel charge that its input device draws when the tail
* switches on. The rest flows through the pad's secondary clamp resistor and moves the trip
* point with the reference, which the Vref training takes out.
xmkp ck inp ck vss sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmkn ck inn ck vss sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xmkp

* PRECHARGE
xmrp xp ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; resets xp within 150 ps
xmrn xn ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; resets xn within 150 ps
xmrdp dp ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clears decision memory on dp
xmrdn dn ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clears decision memory on dn

* OUTPUT BUFFERS
* The SR gates must not load xp and xn directly. Their input capacitance follows the
* held state and gave the latch a hysteresis of several mV.
xmbp1 sp xp vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; light, equal load on xp
xmbn1 sp xp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light, equal load on xp
xmbp2 sn xn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; light, equal load on xn
xmbn2 sn xn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light, equal load on xn
* second stage for the pull-ups
xmbp3 spb sp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbn3 spb sp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbp4 snb sn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbn4 snb sn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR LATCH
* Each output has its own pull-up and pull-down, so q and qb switch together rather than one
* after the other. All four drivers are off during precharge and the weak keeper holds the
* last decision. A NOR latch with stacked pmos put qb 80 ps behind q at slow and -40 C.
xmsp1 q spb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; drives a demux input and wire
xmsn1 q sn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsp2 qb snb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; mirrors the q side
xmsn2 qb sp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmkqp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xmkqn q qb vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xmkbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xmkbn qb q vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper

.ends sampler
