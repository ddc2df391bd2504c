* four matched two-inverter chains, ph0..ph3 to ck0..ck3, 400 MHz; 20-80 % edges <= 60 ps into mux41 and ser84 at ss

.subckt clkbuf_chain y a vdd vss
* 2 fingers: fanout 3 into the output stage
XN0 mid a vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u m=1
XP0 mid a vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u m=1
* 6 fingers: about 35 fF of ck gate and wire, 53 ps at ss
XN1 y mid vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=0.8436p as=1.066p pd=6.72u ps=8.8u m=1
XP1 y mid vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=1.277p as=1.613p pd=9u ps=11.84u m=1
* wire est. 40 um, to mux41 and ser84
C1 y vss 8f
.ends

.subckt clkbuf ck0 ck1 ck2 ck3 ph0 ph1 ph2 ph3 vdd vss
X0 ck0 ph0 vdd vss clkbuf_chain
X1 ck1 ph1 vdd vss clkbuf_chain
X2 ck2 ph2 vdd vss clkbuf_chain
X3 ck3 ph3 vdd vss clkbuf_chain
* ser84 loads ck0 and ck2 with one 1.48/2.24 um inverter each: same gates on ck1 and ck3
XN0 vss ck1 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u m=1
XP0 vdd ck1 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u m=1
XN1 vss ck3 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u m=1
XP1 vdd ck3 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u m=1
.ends
