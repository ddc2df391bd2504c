* strobe_dist: strobe buffer across eight bits, edges <= 60 ps at ss

.subckt strobe_dist ck in vdd vss
* 2 fingers: light load on the delay line, fanout 4
XN0 mid in vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2516p as=0.5032p pd=2.16u ps=4.32u m=1
XP0 mid in vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=2 ad=0.5032p as=1.006p pd=3.64u ps=7.28u m=1
* 10 fingers: 130 fF at <= 60 ps at ss
XN1 ck mid vss vss sg13_lv_nmos w=7.4u l=0.13u ng=10 ad=1.258p as=1.51p pd=10.8u ps=12.96u m=1
XP1 ck mid vdd vdd sg13_lv_pmos w=14.8u l=0.13u ng=10 ad=2.516p as=3.019p pd=18.2u ps=21.84u m=1
* wire est. 8 x 60 um
C0 ck vss 96f
.ends strobe_dist
