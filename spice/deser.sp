* deser: 2:8 on four 200 MHz phases of the strobe, words at 200 MHz

.subckt deser_lat q d en enb rst vdd vss
* c2mos latch, open while en is high, q = !d, no keeper: refreshed at 200 MHz
* min size: every hand-over has >= 2 UI of slack
XN0 n1 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN1 q en n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP1 q enb p1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XP0 p1 d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
* reset, min size: q low while rstn is low, so an opaque q has a DC path; its off leakage
* is that of the stack's own devices, far from discharging q within a 5 ns refresh
XN2 q rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
.ends deser_lat

.subckt deser_pass q d en enb rst vdd vss
* pass latch, open while en is high, q = d; d is driven by a static gate
* min size: loaded by one latch input
XN0 q en d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP0 q enb d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
* reset, min size, as in deser_lat
XN1 q rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
.ends deser_pass

.subckt deser_cnt s d ck ckb rst rstn vdd vss
* counter flop on the strobe rise, s = d; rstn low forces m = 0 and s = 1
* master, open while ck is low: 1 UI to settle, min size
XN0 n1 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN1 m ckb n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XN2 m rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP2 p2 rst vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XP0 p1 d p2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XP1 m ck p1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
* slave, open while ck is high: sets the word phase edges, 2x
XN5 n5 rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XN3 n3 m n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XN4 s ck n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XP3 p3 m vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u m=1
XP4 s ckb p3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u m=1
XP5 s rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
.ends deser_cnt

.subckt deser w0 w1 w2 w3 w4 w5 w6 w7 clk200r qr qf ck rstn vdd vss
* strobe inverse
* min size: one gate on the strobe net, six clock pins
XN0 ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP0 ckb ck vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
* reset for the counter masters and every latch's reset device
XN2 rst rstn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XP2 rst rstn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1

* word counter: (a, b) steps 00 10 11 01 on each strobe rise after rstn rises
Xca sa b ck ckb rst rstn vdd vss deser_cnt
Xcb sb abf ck ckb rst rstn vdd vss deser_cnt
* ten latch clock pins and 40 um of wire: latches close within 0.2 UI of the sampler's edge
XN3 a sa vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP3 a sa vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XN4 abf a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP4 abf a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
* 2 fingers: eighteen latch clock pins, 40 um of wire and the word clock buffer
XN5 b sb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2516p as=0.5032p pd=2.16u ps=4.32u m=1
XP5 b sb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.3808p as=0.7616p pd=2.92u ps=5.84u m=1
XN6 bbf b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2516p as=0.5032p pd=2.16u ps=4.32u m=1
XP6 bbf b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.3808p as=0.7616p pd=2.92u ps=5.84u m=1
* wire est. 40 um each
C9 a vss 8f
C10 abf vss 8f
C11 b vss 8f
C12 bbf vss 8f

* qr retimed to the falling strobe, inverted
Xr0 r0 qr ck ckb rst vdd vss deser_lat
Xr1 r1 r0 ckb ck rst vdd vss deser_lat
* drives two latches and two pass gates
XN7 r1b r1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP7 r1b r1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1

* each bit pair is caught on the strobe rise inside its 2 UI and handed on
* to the last rank, open while b is high, which changes the word as b rises
* pair 0, caught as bbf falls
Xp00 p00 r1b bbf b rst vdd vss deser_lat
Xp01 p01 p00 b bbf rst vdd vss deser_lat
Xp02 p02 p01 bbf b rst vdd vss deser_lat
Xp03 p03 p02 b bbf rst vdd vss deser_lat
Xp10 p10 qf bbf b rst vdd vss deser_pass
Xp11 p11 p10 b bbf rst vdd vss deser_lat
Xp12 p12 p11 bbf b rst vdd vss deser_lat
Xp13 p13 p12 b bbf rst vdd vss deser_lat
* pair 1, caught as a falls
Xp20 p20 r1b a abf rst vdd vss deser_lat
Xp21 p21 p20 abf a rst vdd vss deser_lat
Xp22 p22 p21 a abf rst vdd vss deser_lat
Xp23 p23 p22 b bbf rst vdd vss deser_lat
Xp30 p30 qf a abf rst vdd vss deser_pass
Xp31 p31 p30 abf a rst vdd vss deser_lat
Xp32 p32 p31 a abf rst vdd vss deser_lat
Xp33 p33 p32 b bbf rst vdd vss deser_lat
* pair 2, caught as b falls
Xp40 p40 r1b b bbf rst vdd vss deser_pass
Xp41 p41 p40 bbf b rst vdd vss deser_lat
Xp42 p42 p41 b bbf rst vdd vss deser_lat
Xp50 p50 qf b bbf rst vdd vss deser_lat
Xp51 p51 p50 bbf b rst vdd vss deser_lat
Xp52 p52 p51 b bbf rst vdd vss deser_lat
* pair 3, caught as abf falls
Xp60 p60 r1b abf a rst vdd vss deser_pass
Xp61 p61 p60 a abf rst vdd vss deser_lat
Xp62 p62 p61 b bbf rst vdd vss deser_lat
Xp70 p70 qf abf a rst vdd vss deser_lat
Xp71 p71 p70 a abf rst vdd vss deser_lat
Xp72 p72 p71 b bbf rst vdd vss deser_lat

* drive 40 um of wire and the logic's pin
XN10 w0 p03 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP10 w0 p03 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XN11 w1 p13 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP11 w1 p13 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XN12 w2 p23 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP12 w2 p23 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XN13 w3 p33 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP13 w3 p33 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XN14 w4 p42 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP14 w4 p42 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XN15 w5 p52 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP15 w5 p52 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XN16 w6 p62 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP16 w6 p62 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
XN17 w7 p72 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP17 w7 p72 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1

* word clock, rising as b falls, halfway through each word
* 2 fingers: the logic's clock pin and 100 um of wire
XN8 clk200r b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2516p as=0.5032p pd=2.16u ps=4.32u m=1
XP8 clk200r b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.3808p as=0.7616p pd=2.92u ps=5.84u m=1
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
