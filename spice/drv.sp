* pseudo-open-drain pull-down pair, 50 ohm a side from 4 x 240 + 300 ohm legs, 6-bit trim, 1.6 Gb/s

* legs: identical legs in parallel, merged device by device
.subckt drv_leg pad sb s0 s1 s2 s3 s4 s5 vss legs=1
* base: 10 units of 3.96 k, 0.37 mA/um at the low level
XR0 pad d vss rppd w=0.5u l=7.53u b=0 m={10*legs}
* 10 unit fingers of 2 u, 360 ohm a unit: rppd carries 11/12
XN0 d sb vss vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4e-12 as=4.08e-12 pd=2.34e-05 ps=2.808e-05 m={legs}
* bit 0: four units long, 15.9 k
XR1 pad d0 vss rppd w=0.5u l=30.95u b=0 m={legs}
* quarter finger
XN1 d0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m={legs}
* bit 1: two units long
XR2 pad d1 vss rppd w=0.5u l=15.34u b=0 m={legs}
* half finger
XN2 d1 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m={legs}
* bit 2: one unit
XR3 pad d2 vss rppd w=0.5u l=7.53u b=0 m={legs}
* 1 unit finger
XN3 d2 s2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m={legs}
* bit 3: 2 units
XR4 pad d3 vss rppd w=0.5u l=7.53u b=0 m={2*legs}
* 2 unit fingers
XN4 d3 s3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68e-06 ps=9.36e-06 m={legs}
* bit 4: 4 units
XR5 pad d4 vss rppd w=0.5u l=7.53u b=0 m={4*legs}
* 4 unit fingers
XN5 d4 s4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36e-12 as=2.04e-12 pd=9.36e-06 ps=1.404e-05 m={legs}
* bit 5: 8 units
XR6 pad d5 vss rppd w=0.5u l=7.53u b=0 m={8*legs}
* 8 unit fingers
XN6 d5 s5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72e-12 as=3.4e-12 pd=1.872e-05 ps=2.34e-05 m={legs}
.ends

.subckt drv_leg300 pad sb s0 s1 s2 s3 s4 s5 vss
* base: 10 units of 4.95 k, 5/4 of the 240 ohm leg's
XR0 pad d vss rppd w=0.5u l=9.482u b=0 m=10
* 10 unit fingers of 1.6 u, 449 ohm a unit: rppd carries 11/12
XN0 d sb vss vss sg13_lv_nmos w=16u l=0.13u ng=10 ad=2.72e-12 as=3.264e-12 pd=1.94e-05 ps=2.328e-05 m=1
* bit 0: four units long, 19.8 k
XR1 pad d0 vss rppd w=0.5u l=38.76u b=0 m=1
* quarter finger
XN1 d0 s0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 m=1
* bit 1: two units long
XR2 pad d1 vss rppd w=0.5u l=19.24u b=0 m=1
* half finger
XN2 d1 s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 m=1
* bit 2: one unit
XR3 pad d2 vss rppd w=0.5u l=9.482u b=0 m=1
* 1 unit finger
XN3 d2 s2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=5.44e-13 as=5.44e-13 pd=3.88e-06 ps=3.88e-06 m=1
* bit 3: 2 units
XR4 pad d3 vss rppd w=0.5u l=9.482u b=0 m=2
* 2 unit fingers
XN4 d3 s3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=5.44e-13 as=1.088e-12 pd=3.88e-06 ps=7.76e-06 m=1
* bit 4: 4 units
XR5 pad d4 vss rppd w=0.5u l=9.482u b=0 m=4
* 4 unit fingers
XN5 d4 s4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=4 ad=1.088e-12 as=1.632e-12 pd=7.76e-06 ps=1.164e-05 m=1
* bit 5: 8 units
XR6 pad d5 vss rppd w=0.5u l=9.482u b=0 m=8
* 8 unit fingers
XN6 d5 s5 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=8 ad=2.176e-12 as=2.72e-12 pd=1.552e-05 ps=1.94e-05 m=1
.ends

.subckt drv_gate y a b vdd vss
* nand then inverter for a bit 0 net, m for larger loads
XN0 n a m1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 m1 b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 n a vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
XP1 n b vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
XN2 y n vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.516e-13 as=5.032e-13 pd=2.16e-06 ps=4.32e-06 m=1
XP2 y n vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=3.808e-13 as=7.616e-13 pd=2.92e-06 ps=5.84e-06 m=1
.ends

.subckt drv padp padn gp gn pd0 pd1 pd2 pd3 pd4 pd5 vdd vss
* trim gates binary segments with gp: pad to vss is one rppd and one nmos, no code switch to bend ron or load the pad
* padp segment drivers, m by load
XGPB sbp gp vdd vdd vss drv_gate m=9
XGP0 s0p gp pd0 vdd vss drv_gate m=1
XGP1 s1p gp pd1 vdd vss drv_gate m=1
XGP2 s2p gp pd2 vdd vss drv_gate m=1
XGP3 s3p gp pd3 vdd vss drv_gate m=2
XGP4 s4p gp pd4 vdd vss drv_gate m=3
XGP5 s5p gp pd5 vdd vss drv_gate m=6
* padp legs
* four identical 240 ohm legs in parallel
XLP0 padp sbp s0p s1p s2p s3p s4p s5p vss drv_leg legs=4
XLP4 padp sbp s0p s1p s2p s3p s4p s5p vss drv_leg300
* padn segment drivers, m by load
XGNB sbn gn vdd vdd vss drv_gate m=9
XGN0 s0n gn pd0 vdd vss drv_gate m=1
XGN1 s1n gn pd1 vdd vss drv_gate m=1
XGN2 s2n gn pd2 vdd vss drv_gate m=1
XGN3 s3n gn pd3 vdd vss drv_gate m=2
XGN4 s4n gn pd4 vdd vss drv_gate m=3
XGN5 s5n gn pd5 vdd vss drv_gate m=6
* padn legs
* four identical 240 ohm legs in parallel
XLN0 padn sbn s0n s1n s2n s3n s4n s5n vss drv_leg legs=4
XLN4 padn sbn s0n s1n s2n s3n s4n s5n vss drv_leg300
* wire est. 100 um a segment net
C0 sbp vss 15f
C1 s0p vss 15f
C2 s1p vss 15f
C3 s2p vss 15f
C4 s3p vss 15f
C5 s4p vss 15f
C6 s5p vss 15f
C7 sbn vss 15f
C8 s0n vss 15f
C9 s1n vss 15f
C10 s2n vss 15f
C11 s3n vss 15f
C12 s4n vss 15f
C13 s5n vss 15f
* wire est. 40 um gate input
C14 gp vss 6f
C15 gn vss 6f
* wire est. 80 um pad bus
C16 padp vss 12f
C17 padn vss 12f
.ends
