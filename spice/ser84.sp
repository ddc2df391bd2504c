* 8:4 retimer, flops on ck0 and ck2 at 400 MHz, clk200 = ck0 / 2 for the RTL; q_k carries d_k, then d_(k+4)

.subckt ser84_dff q d ck ckb vdd vss
* master, open while ck is low
* minimum pass gates: 400 MHz leaves room
XN0 m ckb d vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP0 m ck d vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
* master output: one pass gate and a keeper
XN1 mb m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP1 mb m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
* weak keeper
XN2 m mb n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN3 n2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP2 m mb p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP3 p2 ckb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
* slave, open while ck is high
XN4 s ck mb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP4 s ckb mb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
* 2 fingers: 12 fF of mux41 data gate and wire
XN5 q s vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u m=1
XP5 q s vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u m=1
XN6 s q n6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN7 n6 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP6 s q p6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP7 p6 ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
.ends

.subckt ser84_div q qb k ck ckb rstn vdd vss
* master, open while ck is low; nand forces mb high in reset
XN0 m ckb qb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP0 m ck qb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
* stacked nand nmos 1.5x
XN1 mb m n1 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XN2 n1 rstn vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XP1 mb m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XP2 mb rstn vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XN3 m mb n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN4 n3 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP3 m mb p3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP4 p3 ckb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
* slave, open while ck is high; clocked nand holds s high in reset
XN5 s ck mb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP5 s ckb mb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
* sel and selb fan out to four muxes
XN6 q s vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP6 q s vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XN7 qb q vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP7 qb q vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
* clk200: kit buffer input and 6 fF of wire
XN11 k s vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP11 k s vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XN8 s q n8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN9 n8 rstn n9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN10 n9 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP8 s q p8 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP9 s rstn p8 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP10 p8 ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
.ends

.subckt ser84_mux y a b sel selb vdd vss
* y = a while sel is high, b while low
* minimum pass gates
XN0 y sel a vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP0 y selb a vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XN1 y selb b vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP1 y sel b vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
.ends

.subckt ser84 q0 q1 q2 q3 clk200 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck2 rstn vdd vss
* local clocks: c0 follows ck0 and c2 follows ck2 through one inverter each
* 2 fingers: eight flop clocks and 8 fF of wire
XN0 c0 ck2 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u m=1
XP0 c0 ck2 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u m=1
XN1 c2 ck0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u m=1
XP1 c2 ck0 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u m=1
* wire est. 40 um, across eight flops
C1 c0 vss 8f
* wire est. 40 um, across eight flops
C2 c2 vss 8f
* divider: clk200 is low while rstn is low and rises on the first ck0 rise at least 60 ps after rstn
* goes high; sel is high for the first 2.5 ns of each word
Xdiv sel selb clk200 c0 c2 rstn vdd vss ser84_div
* wire est. 20 um
C3 sel vss 4f
* wire est. 20 um
C4 selb vss 4f
* clk200 taken from the divider's slave node, two gates ahead of sel
* wire est. 30 um, to the RTL clock buffer
C5 clk200 vss 6f
* d5..d7 held past the word boundary
Xh5 h5 d5 c0 c2 vdd vss ser84_dff
Xh6 h6 d6 c0 c2 vdd vss ser84_dff
Xh7 h7 d7 c2 c0 vdd vss ser84_dff
* q0 and q3 change on ck2, q1 and q2 on ck0, each 625 ps clear of its mux window
Xm0 n0 d0 d4 sel selb vdd vss ser84_mux
Xf0 q0 n0 c2 c0 vdd vss ser84_dff
Xm1 n1 d1 h5 sel selb vdd vss ser84_mux
Xf1 q1 n1 c0 c2 vdd vss ser84_dff
Xm2 n2 d2 h6 sel selb vdd vss ser84_mux
Xf2 q2 n2 c0 c2 vdd vss ser84_dff
Xm3 n3 h7 d3 sel selb vdd vss ser84_mux
Xf3 q3 n3 c2 c0 vdd vss ser84_dff
* wire est. 20 um, to mux41
C6 q0 vss 4f
* wire est. 20 um
C7 q1 vss 4f
* wire est. 20 um
C8 q2 vss 4f
* wire est. 20 um
C9 q3 vss 4f
.ends
