strobe bench: one rising and one falling transition from the driver to module 8's pins
.include $ROOT/benches/bus.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/predrv.sp
.include $ROOT/spice/drv.sp
.include $ROOT/spice/term.sp
.include $ROOT/spice/pad.sp

.param ron_code=32 rtt_code=32

vdd vdd 0 {vdd}
vtt vtt 0 {vdd}

* code bits, static levels from the logic; the termination's are active low
vpd0 pd0 0 {vdd*(ron_code-2*floor(ron_code/2))}
vpd1 pd1 0 {vdd*(floor(ron_code/2)-2*floor(ron_code/4))}
vpd2 pd2 0 {vdd*(floor(ron_code/4)-2*floor(ron_code/8))}
vpd3 pd3 0 {vdd*(floor(ron_code/8)-2*floor(ron_code/16))}
vpd4 pd4 0 {vdd*(floor(ron_code/16)-2*floor(ron_code/32))}
vpd5 pd5 0 {vdd*floor(ron_code/32)}
vpu0 pu0 0 {vdd*(1-(rtt_code-2*floor(rtt_code/2)))}
vpu1 pu1 0 {vdd*(1-(floor(rtt_code/2)-2*floor(rtt_code/4)))}
vpu2 pu2 0 {vdd*(1-(floor(rtt_code/4)-2*floor(rtt_code/8)))}
vpu3 pu3 0 {vdd*(1-(floor(rtt_code/8)-2*floor(rtt_code/16)))}
vpu4 pu4 0 {vdd*(1-(floor(rtt_code/16)-2*floor(rtt_code/32)))}
vpu5 pu5 0 {vdd*(1-floor(rtt_code/32))}

* the mux's output stage: kit inverters with 40 ps edges, bit 0, then 1 from 2 ns, 0 from 12 ns
vdd0 ddp 0 pwl(0 {vdd} 2n {vdd} 2.04n 0 12n 0 12.04n {vdd})
vdd1 ddn 0 pwl(0 0 2n 0 2.04n {vdd} 12n {vdd} 12.04n 0)
xinvp dp ddp vdd 0 sg13g2_inv_2
xinvn dn ddn vdd 0 sg13g2_inv_2

* transmitter output stage and near end
xpre gp gn dp dn vdd 0 predrv
xdrv txp txn gp gn pd0 pd1 pd2 pd3 pd4 pd5 vdd 0 drv
xtermtp txp pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
xtermtn txn pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
xpadtp txp vdd 0 pad
xpadtn txn vdd 0 pad

xbus txp txn m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n m8p m8n vtt 0 bus

* modules 1-7: pad, 50 ohm kit rppd to vtt, receiver input with 100 um of wire (est.)
.subckt strobe_module padp padn vtt vdd vss
xpadp padp vdd vss pad
xpadn padn vdd vss pad
XRp padp vtt vss rppd w=20u l=3.58u b=0 m=1
XRn padn vtt vss rppd w=20u l=3.58u b=0 m=1
cinp padp vss 40f
cinn padn vss 40f
.ends
xm1 m1p m1n vtt vdd 0 strobe_module
xm2 m2p m2n vtt vdd 0 strobe_module
xm3 m3p m3n vtt vdd 0 strobe_module
xm4 m4p m4n vtt vdd 0 strobe_module
xm5 m5p m5n vtt vdd 0 strobe_module
xm6 m6p m6n vtt vdd 0 strobe_module
xm7 m7p m7n vtt vdd 0 strobe_module

* module 8: pads, calibrated termination, receiver input with its wire (est.)
xpad8p m8p vdd 0 pad
xpad8n m8n vdd 0 pad
xterm8p m8p pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
xterm8n m8n pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
cin8p m8p 0 40f
cin8n m8n 0 40f

* the receive bench's source: 50 ohm kit rppd from 20 mV under vdd into the termination
vrt rt0 0 {vdd-20m}
XRrt rt0 rt1 0 rppd w=20u l=3.58u b=0 m=1
xtermrt rt1 pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term

.options klu
.control
set num_threads=1
set wr_singlescale
op
let ratio = (v(rt1) - v(vdd)) / (v(rt0) - v(vdd))
echo "pin_ratio = $&ratio"
tran 5p 22n 0 10p
let d8 = v(m8p) - v(m8n)
meas tran rise_peak max d8 from=2n to=12n
meas tran fall_peak min d8 from=12n to=22n
let rise_mv = 1000 * rise_peak
let fall_mv = 1000 * fall_peak
echo "pulse_rise_mv = $&rise_mv"
echo "pulse_fall_mv = $&fall_mv"
wrdata pins.txt v(m8p) v(m8n)
.endc
.end
