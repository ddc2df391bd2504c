* calibrated termination to vdd, 50 ohm from 4 x 240 + 300 ohm legs, 6-bit trim, set at 2/3 vdd

* legs: identical legs in parallel, merged device by device
.subckt term_leg pad enb g0 g1 g2 g3 g4 g5 vdd vss legs=1
* 10 unit fingers of 4.8 u, 442 ohm a unit: rppd carries 9/10
XP0 y enb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=10 ad=8.16e-12 as=9.792e-12 pd=5.14e-05 ps=6.168e-05 m={legs}
* base: 10 units of 3.88 k, 0.37 mA/um at the low level
XR0 y pad vss rppd w=0.5u l=7.36u b=0 m={10*legs}
* quarter finger
XP1 t0 g0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 m={legs}
* bit 0: four units long, 15.5 k
XR1 t0 pad vss rppd w=0.5u l=30.27u b=0 m={legs}
* 2 quarter fingers
XP2 t1 g1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=4.08e-13 as=8.16e-13 pd=3.08e-06 ps=6.16e-06 m={legs}
* bit 1: two units long
XR2 t1 pad vss rppd w=0.5u l=15u b=0 m={legs}
* 4 quarter fingers
XP3 t2 g2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ad=8.16e-13 as=1.224e-12 pd=6.16e-06 ps=9.24e-06 m={legs}
* bit 2: one unit
XR3 t2 pad vss rppd w=0.5u l=7.36u b=0 m={legs}
* 8 quarter fingers
XP4 t3 g3 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8 ad=1.632e-12 as=2.04e-12 pd=1.232e-05 ps=1.54e-05 m={legs}
* bit 3: 2 units
XR4 t3 pad vss rppd w=0.5u l=7.36u b=0 m={2*legs}
* 16 quarter fingers
XP5 t4 g4 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=16 ad=3.264e-12 as=3.672e-12 pd=2.464e-05 ps=2.772e-05 m={legs}
* bit 4: 4 units
XR5 t4 pad vss rppd w=0.5u l=7.36u b=0 m={4*legs}
* 32 quarter fingers
XP6 t5 g5 vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=32 ad=6.528e-12 as=6.936e-12 pd=4.928e-05 ps=5.236e-05 m={legs}
* bit 5: 8 units
XR6 t5 pad vss rppd w=0.5u l=7.36u b=0 m={8*legs}
.ends

.subckt term_leg300 pad enb g0 g1 g2 g3 g4 g5 vdd vss
* 10 unit fingers of 3.84 u, 552 ohm a unit: rppd carries 9/10
XP0 y enb vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=10 ad=6.528e-12 as=7.834e-12 pd=4.18e-05 ps=5.016e-05 m=1
* base: 10 units of 4.85 k, 5/4 of the 240 ohm leg's
XR0 y pad vss rppd w=0.5u l=9.269u b=0 m=10
* quarter finger
XP1 t0 g0 vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 ad=3.264e-13 as=3.264e-13 pd=2.6e-06 ps=2.6e-06 m=1
* bit 0: four units long, 19.4 k
XR1 t0 pad vss rppd w=0.5u l=37.91u b=0 m=1
* 2 quarter fingers
XP2 t1 g1 vdd vdd sg13_lv_pmos w=1.92u l=0.13u ng=2 ad=3.264e-13 as=6.528e-13 pd=2.6e-06 ps=5.2e-06 m=1
* bit 1: two units long
XR2 t1 pad vss rppd w=0.5u l=18.82u b=0 m=1
* 4 quarter fingers
XP3 t2 g2 vdd vdd sg13_lv_pmos w=3.84u l=0.13u ng=4 ad=6.528e-13 as=9.792e-13 pd=5.2e-06 ps=7.8e-06 m=1
* bit 2: one unit
XR3 t2 pad vss rppd w=0.5u l=9.269u b=0 m=1
* 8 quarter fingers
XP4 t3 g3 vdd vdd sg13_lv_pmos w=7.68u l=0.13u ng=8 ad=1.306e-12 as=1.632e-12 pd=1.04e-05 ps=1.3e-05 m=1
* bit 3: 2 units
XR4 t3 pad vss rppd w=0.5u l=9.269u b=0 m=2
* 16 quarter fingers
XP5 t4 g4 vdd vdd sg13_lv_pmos w=15.36u l=0.13u ng=16 ad=2.611e-12 as=2.938e-12 pd=2.08e-05 ps=2.34e-05 m=1
* bit 4: 4 units
XR5 t4 pad vss rppd w=0.5u l=9.269u b=0 m=4
* 32 quarter fingers
XP6 t5 g5 vdd vdd sg13_lv_pmos w=30.72u l=0.13u ng=32 ad=5.222e-12 as=5.549e-12 pd=4.16e-05 ps=4.42e-05 m=1
* bit 5: 8 units
XR6 t5 pad vss rppd w=0.5u l=9.269u b=0 m=8
.ends

.subckt term pad pub0 pub1 pub2 pub3 pub4 pub5 enb vdd vss
* the logic drives the leg gates, active low: the code and enable are static, so gating
* them here would only add 30 devices to every termination on the bus
* four identical 240 ohm legs in parallel
XL0 pad enb pub0 pub1 pub2 pub3 pub4 pub5 vdd vss term_leg legs=4
XL4 pad enb pub0 pub1 pub2 pub3 pub4 pub5 vdd vss term_leg300
* wire est. 80 um pad bus
C0 pad vss 12f
.ends
