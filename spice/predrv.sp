* tapered inverters, gp = not dp and gn = not dn into the driver's 250 fF gates; edge < 100 ps at ss

.subckt predrv_chain y a vdd vss
* 2 fingers: 7 fF on mux41
XN0 n1 a vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u m=1
XP0 n1 a vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u m=1
* 6 fingers: fanout 3
XN1 n2 n1 vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=0.8436p as=1.066p pd=6.72u ps=8.8u m=1
XP1 n2 n1 vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=1.277p as=1.613p pd=9u ps=11.84u m=1
* 24 fingers: fanout 4, 254 fF of driver gate and wire in 76 ps at ss
XN2 y n2 vss vss sg13_lv_nmos w=17.76u l=0.13u ng=24 ad=3.374p as=3.596p pd=26.88u ps=28.96u m=1
XP2 y n2 vdd vdd sg13_lv_pmos w=26.88u l=0.13u ng=24 ad=5.107p as=5.443p pd=36u ps=38.84u m=1
.ends

.subckt predrv gp gn dp dn vdd vss
X0 gp dp vdd vss predrv_chain
X1 gn dn vdd vss predrv_chain
.ends
