* coupled-pulse receiver front end: decides the polarity of 300-400 ps pulses at 1.6 Gb/s, 1.2 mA at tt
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

* self-biased amplifier, tail from the mirror node; 4.8 mS per input at tt, 3.0 at ss
* 24 um inputs, inp on the mirror side so ofp rises on a positive pulse
XN1 ofp gn tail vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.7p pd=27.04u ps=33.8u m=1
XN2 ofn gp tail vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.7p pd=27.04u ps=33.8u m=1
XP1 ofn ofn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.32p pd=28.56u ps=33.32u m=1
* 24 um loads: ofp sits at 0.54-0.58 V, the gain stage's trip
XP2 ofp ofn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.32p pd=28.56u ps=33.32u m=1
* 48 um tail, l=0.2: sets the current through the mirror loop, output resistance for the common mode
XN3 tail ofn vss vss sg13_lv_nmos w=48u l=0.2u ng=24 ad=9.12p as=9.88p pd=57.12u ps=61.88u m=1
* equaliser m1, one device per polarity; each turn-off kick pushes toward the polarity just taken
XN4 ofp sp ofn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP4 ofp snb ofn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* equaliser on the gain stage, same one-shots
XN74 g sp gr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP74 g snb gr vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* gain bit m2: 5.2 kohm from ofp to the mirror node, about twice ofp's own resistance, so cal=1
* lowers the gain by 26 % at ff, where the logic sets it (23-31 % over the corners)
XR5 ofp m2 vss rppd w=1u l=20u b=0 m=1
* 4 um switch on the low-impedance side: 0.8 kohm on at ff (1.5 at tt) in series with the shunt
XN5 m2 cal ofn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=1
* wire est. 30 um
C1 ofp vss 3f
C2 ofn vss 3f

* gain stage: inverter on ofp against a diode-connected inverter a third its size, gain about 2.5;
* n:p 1.2:1 trips at the amplifier's level over corners
XN70 g ofp vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XP70 g ofp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN72 g g vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XP72 g g vdd vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 ad=0.228p as=0.228p pd=2.02u ps=2.02u m=1
* replica on the bias node: gr is g's quiet level
XN71 gr ofn vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XP71 gr ofn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN73 gr gr vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XP73 gr gr vdd vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 ad=0.228p as=0.228p pd=2.02u ps=2.02u m=1

* threshold inverters on g, skewed by currents from the replica level gr; a positive pulse
* pulls g down and pa up
XN6 pa g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP6 pa g vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
* 0.7 um: pa trip about 60 mV under gr
XN60 pa gr vss vss sg13_lv_nmos w=0.7u l=0.26u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u m=1
XN16 na g vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP16 na g vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
* 3.2 um: na trip above gr, the pmos latch fires more readily than the nmos one
XP60 na gr vdd vdd sg13_lv_pmos w=3.2u l=0.26u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u m=1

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

