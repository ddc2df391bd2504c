* coupled-pulse receiver front end: decides the polarity of 300-400 ps pulses at 1.6 Gb/s, 0.53 mA at tt
.subckt rx_fe q qb inp inn cal ofp ofn vdd vss

* input coupling, 28x28 um: 1.2 pF, 5.5 MHz corner with 24 kohm
XC1 inp gp cap_cmim w=28u l=28u m=1
XC2 inn gn cap_cmim w=28u l=28u m=1
* gate bias 0.85 V: 35k over 85k, 10 uA
XR1 vdd vb vss rppd w=0.5u l=66u b=0 m=1
XR2 vb vss vss rppd w=0.5u l=162u b=0 m=1
XC3 vb vss cap_cmim w=12u l=12u m=1
* 24 kohm per gate
XR3 vb gp vss rppd w=0.5u l=45u b=0 m=1
XR4 vb gn vss rppd w=0.5u l=45u b=0 m=1

* self-biased amplifier, tail from the mirror node; gain 7, 0.9 GHz, 2.2 mS per input at tt
* 16 um inputs: 10 uA/um keeps gm/id near 14 with the tail 60 mV out of triode
XN1 ofp gp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
XN2 ofn gn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
XP1 ofn ofn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u m=1
* 10 um loads: ofp sits at 0.56 V, the threshold inverters' trip
XP2 ofp ofn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u m=1
* l=0.2 tail: output resistance for the common mode
XN3 tail ofn vss vss sg13_lv_nmos w=16u l=0.2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
* equaliser m1, one device per polarity; each turn-off kick pushes toward the polarity just taken
XN4 ofp sp ofn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP4 ofp snb ofn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* gain bit m2: 62 kohm across the loads lowers the gain by about 10 %
XN5 ofp cal m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XR5 m2 ofn vss rppd w=0.5u l=120u b=0 m=1
* wire est. 30 um
C1 ofp vss 3f
C2 ofn vss 3f

* threshold inverters: currents from the amplifier's own bias move the trips about 45 mV
* either side of its level, 6 mV at the input (tt), so the trips track gm over corners
XN6 pa ofp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP6 pa ofp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XN60 pa ofn vss vss sg13_lv_nmos w=1.4u l=0.26u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u m=1
XN16 na ofp vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP16 na ofp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP60 na ofn vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* positive latch, precharged; 2 um evaluate and foot for speed, 0.3/0.5 keeper
XP7 xp rpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP8 xp fp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN7 xp pa ep vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN8 ep rpb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN9 xp fp ep vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
* positive re-arm chain, six min-length stages: re-armed about 0.6 ns after firing (tt)
XN20 fp xp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XP20 fp xp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XN21 p2 fp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP21 p2 fp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XN22 pd p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP22 pd p2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XN23 p4 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP23 p4 pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XN24 p5 p4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP24 p5 p4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XN25 rpb p5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP25 rpb p5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
* equaliser one-shot, nor
XP26 sp1 pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XP27 sp xp sp1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XN26 sp xp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN27 sp pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* negative latch, predischarged; pmos evaluate 1.5x the nmos one
XN10 xn rn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XN11 xn fn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP10 xn na en vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XP11 en rn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XP12 xn fn en vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
* negative re-arm chain
XN30 fn xn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XP30 fn xn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XN31 n2 fn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP31 n2 fn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XN32 nd n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP32 nd n2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XN33 n4 nd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP33 n4 nd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XN34 n5 n4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP34 n5 n4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XN35 rn n5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP35 rn n5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
* equaliser one-shot, nand
XN36 snb xn sn1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XN37 sn1 nd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XP36 snb xn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP37 snb nd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1

* state: set and cleared through series pairs that conduct only in the three-stage
* one-shot window after a firing edge, never by a latch level; weak keeper
XP44 q xp qs1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XP45 qs1 pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XN44 q xn qr1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN45 qr1 nd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN41 qb q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XP41 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XN42 q qb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP42 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
.ends rx_fe

