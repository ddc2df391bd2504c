* 4:1 quarter-rate mux, 1.6 Gb/s: dp = q_k while ck_k is high and ck_(k+1) low, dn its complement

.subckt mux41_sel y d0 d1 d2 d3 c0 c1 c2 c3 vdd vss
* branch k: pull-down on c_k over c_(k+3), pull-up on c_(k+2) over c_(k+1); the clock that
* opens a branch sits at the output, and the edge that closes one branch opens the next
* 2 fingers, shared drain on x: dp edges about 80 ps at ss
XN0 y c0 a0 vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XN1 a0 c3 b0 vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XN2 b0 d0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
* 1.6x the nmos; gp and gn still cross 18-19 ps apart at tt, 25 at ss, 38-41 at ss_cold (tx.sp)
XP0 y c2 e0 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XP1 e0 c1 f0 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XP2 f0 d0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XN3 y c1 a1 vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XN4 a1 c0 b1 vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XN5 b1 d1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XP3 y c3 e1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XP4 e1 c2 f1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XP5 f1 d1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XN6 y c2 a2 vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XN7 a2 c1 b2 vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XN8 b2 d2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XP6 y c0 e2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XP7 e2 c3 f2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XP8 f2 d2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XN9 y c3 a3 vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XN10 a3 c2 b3 vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XN11 b3 d3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u m=1
XP9 y c1 e3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XP10 e3 c0 f3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
XP11 f3 d3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u m=1
* wire est. 5 um
C1 y vss 1f
.ends

.subckt mux41 dp dn q0 q1 q2 q3 ck0 ck1 ck2 ck3 vdd vss
* 1x: qb settles long before its window
XN0 qb0 q0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP0 qb0 q0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XN1 qb1 q1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP1 qb1 q1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XN2 qb2 q2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP2 qb2 q2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XN3 qb3 q3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP3 qb3 q3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
Xa xa q0 q1 q2 q3 ck0 ck1 ck2 ck3 vdd vss mux41_sel
Xb xb qb0 qb1 qb2 qb3 ck0 ck1 ck2 ck3 vdd vss mux41_sel
* 2 fingers: 7 fF of predrv input and 2 fF of wire
XN4 dp xa vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u m=1
XP4 dp xa vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u m=1
XN5 dn xb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u m=1
XP5 dn xb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u m=1
* wire est. 10 um, to predrv
C1 dp vss 2f
* wire est. 10 um, to predrv
C2 dn vss 2f
.ends
