* strobe_dist: strobe buffer and wire across eight bits, edges <= 60 ps at ss at both ends
* ck is the nearest bit's tap, ckf the farthest's; the six bits between sit at t2..t7 inside, so a
* bench hangs their samplers on ckf, which slows the far tap by a fraction of a ps more than in place

.subckt strobe_dist ck ckf in vdd vss
* four stages keep the strobe's sense; fanout about 2.5 a stage
* 2 fingers: the delay line's load unchanged, fanout 2
XN0 b1 in vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2516p as=0.5032p pd=2.16u ps=4.32u m=1
XP0 b1 in vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=2 ad=0.5032p as=1.006p pd=3.64u ps=7.28u m=1
* 4 fingers
XN1 b2 b1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5032p as=0.7548p pd=4.32u ps=6.48u m=1
XP1 b2 b1 vdd vdd sg13_lv_pmos w=5.92u l=0.13u ng=4 ad=1.006p as=1.51p pd=7.28u ps=10.92u m=1
* 10 fingers
XN2 b3 b2 vss vss sg13_lv_nmos w=7.4u l=0.13u ng=10 ad=1.258p as=1.51p pd=10.8u ps=12.96u m=1
XP2 b3 b2 vdd vdd sg13_lv_pmos w=14.8u l=0.13u ng=10 ad=2.516p as=3.019p pd=18.2u ps=21.84u m=1
* 24 fingers: 96 fF of wire and eight samplers in 54 ps at ss (10 fingers gave 108 ps)
XN3 t0 b3 vss vss sg13_lv_nmos w=17.76u l=0.13u ng=24 ad=3.019p as=3.271p pd=25.92u ps=28.08u m=1
XP3 t0 b3 vdd vdd sg13_lv_pmos w=35.52u l=0.13u ng=24 ad=6.038p as=6.542p pd=43.68u ps=47.32u m=1

* wire est. 8 x 60 um of metal3, 1 um wide, from the buffer past the eight bits: a segment a bit
* res: 60 squares at 0.088 ohm/sq (kit typical, metal3) = 5.28 ohm, with the temperature coefficient
* of the kit's aluminium (its Rparasitic's); 1 um keeps the far tap within 3 ps of the near one
R1 t0 ck 5.28 tc1=3.53e-3
R2 ck t2 5.28 tc1=3.53e-3
R3 t2 t3 5.28 tc1=3.53e-3
R4 t3 t4 5.28 tc1=3.53e-3
R5 t4 t5 5.28 tc1=3.53e-3
R6 t5 t6 5.28 tc1=3.53e-3
R7 t6 t7 5.28 tc1=3.53e-3
R8 t7 ckf 5.28 tc1=3.53e-3
* cap: 0.2 fF/um to metal2, metal4 and neighbours = 12 fF a segment, half at each of its ends
C0 t0 vss 6f
C1 ck vss 12f
C2 t2 vss 12f
C3 t3 vss 12f
C4 t4 vss 12f
C5 t5 vss 12f
C6 t6 vss 12f
C7 t7 vss 12f
C8 ckf vss 6f
.ends strobe_dist
