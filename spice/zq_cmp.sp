* zq comparator: strongarm latch, decides on clk's falling edge (100 MHz) whether inp is above ref,
* 2/3 vdd from an rppd divider; swap crosses its inputs and uncrosses its output, so out = 1 keeps
* its sense while the latch's offset changes sign. swap and the code change while clk is high

.subckt zq_cmp_inv y a vdd vss
* small logic inverter, equal on both latch sides
XN0 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
XP0 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
.ends zq_cmp_inv

.subckt zq_cmp_nand y a b vdd vss
* gated set, reset and the state pair
XN0 y a n1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 n1 b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 y a vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
XP1 y b vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
.ends zq_cmp_nand

.subckt zq_cmp_tg y a on onb vdd vss
* swap switch: the pmos passes 0.8 V, the nmos the logic lows; equal on both sides
XN0 y on a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP0 y onb a vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1
.ends zq_cmp_tg

.subckt zq_cmp out ref inp swap clk vdd vss
* reference: three equal 10 k units, 2/3 vdd by matching alone; 40 uA at 1.2 V
XR0 vdd ref vss rppd w=1u l=38.5u b=0 m=1
XR1 ref r1 vss rppd w=1u l=38.5u b=0 m=1
XR2 r1 vss vss rppd w=1u l=38.5u b=0 m=1
* 9.6 pF: the latch's kick, about 4 fC a decision, moves ref under 0.5 mV; with 0.94 pF its
* residue at the next decision was +2.3 mV, over half a code, alike in both swaps
XC0 ref vss cap_cmim w=80u l=80u m=1
* clock and swap senses
XICK ck clk vdd vss zq_cmp_inv
XISW swb swap vdd vss zq_cmp_inv
* input cross: a = inp, b = ref unless swap
XS0 a inp swb swap vdd vss zq_cmp_tg
XS1 b ref swb swap vdd vss zq_cmp_tg
XS2 a ref swap swb vdd vss zq_cmp_tg
XS3 b inp swap swb vdd vss zq_cmp_tg
* 96 fF a side takes the kickback as common mode: unequal source impedances behind the
* switches (the replica's pass gate against ref's capacitor) otherwise shift the trip 12 mV
XCA a vss cap_cmim w=8u l=8u m=1
XCB b vss cap_cmim w=8u l=8u m=1
* tail: as wide as one input device
XNT t ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68e-06 ps=9.36e-06 m=1
* input pair: 0.26 um long for less offset and kickback; a above b pulls x and on down first
XN1 x a t vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68e-06 ps=9.36e-06 m=1
XN2 y b t vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68e-06 ps=9.36e-06 m=1
* cross-coupled pair: a quarter of the input pair, so the pair sets the first gain
XN3 on op x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XN4 op on y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP3 on op vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1
XP4 op on vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1
* precharge while clk is high: outputs and the pair's drains to vdd
XP5 on ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
XP6 op ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
XP7 x ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
XP8 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
* latch outputs: the side that falls rises here
XIOP opi op vdd vss zq_cmp_inv
XION oni on vdd vss zq_cmp_inv
* output uncross: set from on unless swap
XU0 s oni swb swap vdd vss zq_cmp_tg
XU1 r opi swb swap vdd vss zq_cmp_tg
XU2 s opi swap swb vdd vss zq_cmp_tg
XU3 r oni swap swb vdd vss zq_cmp_tg
* set and reset only while deciding
XGS sb ck s vdd vss zq_cmp_nand
XGR rb ck r vdd vss zq_cmp_nand
* state: q high after a set
XQ0 q sb qb vdd vss zq_cmp_nand
XQ1 qb rb q vdd vss zq_cmp_nand
* output: one logic input and 100 um of wire
XNO out qb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XPO out qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
* wire est. 30 um a latch side, 20 um a switch output
C0 a vss 4f
C1 b vss 4f
C2 s vss 3f
C3 r vss 3f
* wire est. 100 um clock and swap inputs, 60 um ref
C4 clk vss 15f
C5 swap vss 15f
C6 ref vss 9f
.ends zq_cmp
