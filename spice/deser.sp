* deser: 2:4:8 on the strobe divided by 2 and 4, words at 200 MHz

.subckt deser_dff q d ck vdd vss
* clock phases
* min-size clocks: 200-800 MHz, 1 UI of slack
XN8 cn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP8 cn ck vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XN9 cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP9 cp cn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
* master, open while ck is low
* min-size latch: every capture has >= 1 UI of margin
XN0 m1 cn d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP0 m1 cp d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN1 m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP1 m2 m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
* weak keeper
XP2 k1 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XP3 m1 cn k1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN3 m1 cp k2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN2 k2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
* slave, open while ck is high
XN4 s1 cp m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP4 s1 cn m2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
* drives the next rank or the output wire
XN5 q s1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP5 q s1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XP6 k3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XP7 s1 cp k3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN7 s1 cn k4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN6 k4 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
.ends deser_dff

.subckt deser_div q qb ck rst rstn vdd vss
* clock phases
XN8 cn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP8 cn ck vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XN9 cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP9 cp cn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
* master with nand reset
XN0 m1 cn qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP0 m1 cp qb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
* 2x: two in series
XN1 m2 m1 n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XN10 n1 rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XP1 m2 m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XP10 m2 rstn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
* weak keeper
XP2 k1 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XP3 m1 cn k1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN3 m1 cp k2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN2 k2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
* slave with nor reset
XN4 s1 cp m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP4 s1 cn m2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
* drives eight clock pins and its own inverse
XN5 q s1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XN11 q rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
* 2x: two in series
XP5 q s1 p1 vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u m=1
XP11 p1 rst vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u m=1
XP6 k3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XP7 s1 cp k3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN7 s1 cn k4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN6 k4 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN12 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP12 qb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
.ends deser_div

.subckt deser w0 w1 w2 w3 w4 w5 w6 w7 clk200r qr qf ck rstn vdd vss
* reset and falling strobe
XN0 rst rstn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP0 rst rstn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XN1 ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP1 ckb ck vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
* dividers, c2 toggles on ck rising, c4 on c2 falling
Xd2 c2 c2x ck rst rstn vdd vss deser_div
* drives four clock pins and the second divider
XN2 c2b c2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP2 c2b c2 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
Xd4 c4 c4x c2b rst rstn vdd vss deser_div
* drives four clock pins and the output buffer
XN3 c4b c4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP3 c4b c4 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
* qr retimed to the falling strobe, pairs on c2
Xr r1 qr ckb vdd vss deser_dff
Xa0 a0 r1 c2 vdd vss deser_dff
Xa1 a1 qf c2 vdd vss deser_dff
Xb0 b0 r1 c2b vdd vss deser_dff
Xb1 b1 qf c2b vdd vss deser_dff
Xe0 e0 b0 c2 vdd vss deser_dff
Xe1 e1 b1 c2 vdd vss deser_dff
* nibbles on c4, the older one retimed to c4 rising
Xx0 w4 e0 c4 vdd vss deser_dff
Xx1 w5 e1 c4 vdd vss deser_dff
Xx2 w6 a0 c4 vdd vss deser_dff
Xx3 w7 a1 c4 vdd vss deser_dff
Xy0 y0 e0 c4b vdd vss deser_dff
Xy1 y1 e1 c4b vdd vss deser_dff
Xy2 y2 a0 c4b vdd vss deser_dff
Xy3 y3 a1 c4b vdd vss deser_dff
Xz0 w0 y0 c4 vdd vss deser_dff
Xz1 w1 y1 c4 vdd vss deser_dff
Xz2 w2 y2 c4 vdd vss deser_dff
Xz3 w3 y3 c4 vdd vss deser_dff
* word clock, rising halfway through each word
XN4 c4d c4b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP4 c4d c4b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
* 2 fingers: the logic's clock pin and 100 um of wire
XN5 clk200r c4d vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2516p as=0.5032p pd=2.16u ps=4.32u m=1
XP5 clk200r c4d vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.3808p as=0.7616p pd=2.92u ps=5.84u m=1
* wire est. 100 um
C0 clk200r vss 20f
* wire est. 40 um each
C1 w0 vss 8f
C2 w1 vss 8f
C3 w2 vss 8f
C4 w3 vss 8f
C5 w4 vss 8f
C6 w5 vss 8f
C7 w6 vss 8f
C8 w7 vss 8f
.ends deser
