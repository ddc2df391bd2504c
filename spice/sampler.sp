* sampler: data flops on both strobe edges, 1.6 Gb/s, aperture <= 60 ps at ss

.subckt sampler_dff q d cp cn vdd vss
* master, open while cp is low
* short master node: small aperture
XN0 m1 cn d vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP0 m1 cp d vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XN1 m2 m1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP1 m2 m1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=1
* weak keeper, loses to the input gate
XP2 k1 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XP3 m1 cn k1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN3 m1 cp k2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN2 k2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
* slave, open while cp is high
XN4 s1 cp m2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
XP4 s1 cn m2 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
* drives deser and 20 um of wire
XN5 q s1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP5 q s1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
XP6 k3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XP7 s1 cp k3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN7 s1 cn k4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XN6 k4 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
.ends sampler_dff

.subckt sampler qr qf d ck vdd vss
* clock phases, switching together: a skew between them opens one half of each gate alone and
* widens the aperture (73.7 ps at ss with ckb one inverter ahead of ckd, 54.3 ps matched)
* one gate per bit on the strobe net
XN0 ckb0 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XP0 ckb0 ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
* drives four gate pairs
XN1 ckd ckb0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP1 ckd ckb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
* always-on pass gate, the inverter's size: ckb lags ckb0 by about ckd's inverter delay
XN8 ckb vdd ckb0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1
XP8 ckb vss ckb0 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=1
Xr qr d ckd ckb vdd vss sampler_dff
Xf qf d ckb ckd vdd vss sampler_dff
* wire est. 20 um each
C0 qr vss 4f
C1 qf vss 4f
.ends sampler
