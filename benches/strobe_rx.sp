strobe bench: data and strobe receivers at module 8 through to the nearest and farthest bits' samplers, at several delay codes side by side
.include $ROOT/spice/rx_fe.sp
.include $ROOT/spice/rx_dac.sp
.include $ROOT/spice/pad.sp
.include $ROOT/spice/term.sp
.include $ROOT/spice/match.sp
.include $ROOT/spice/dly_line.sp
.include $ROOT/spice/strobe_dist.sp
.include $ROOT/spice/sampler.sp

* the pins' far-end sources (srcdp srcdn srcsp srcsn, one filesource) and the run's length stop_s (a
* .csparam), written by benches/strobe.py
.include strobe_sources.sp
.param data_dac=64 strobe_dac=64 rtt_code=32

vdd vdd 0 {vdd}

* codes, static levels from the logic; the termination's are active low
vdc0 dc0 0 {vdd*(data_dac-2*floor(data_dac/2))}
vdc1 dc1 0 {vdd*(floor(data_dac/2)-2*floor(data_dac/4))}
vdc2 dc2 0 {vdd*(floor(data_dac/4)-2*floor(data_dac/8))}
vdc3 dc3 0 {vdd*(floor(data_dac/8)-2*floor(data_dac/16))}
vdc4 dc4 0 {vdd*(floor(data_dac/16)-2*floor(data_dac/32))}
vdc5 dc5 0 {vdd*(floor(data_dac/32)-2*floor(data_dac/64))}
vdc6 dc6 0 {vdd*floor(data_dac/64)}
vsc0 sc0 0 {vdd*(strobe_dac-2*floor(strobe_dac/2))}
vsc1 sc1 0 {vdd*(floor(strobe_dac/2)-2*floor(strobe_dac/4))}
vsc2 sc2 0 {vdd*(floor(strobe_dac/4)-2*floor(strobe_dac/8))}
vsc3 sc3 0 {vdd*(floor(strobe_dac/8)-2*floor(strobe_dac/16))}
vsc4 sc4 0 {vdd*(floor(strobe_dac/16)-2*floor(strobe_dac/32))}
vsc5 sc5 0 {vdd*(floor(strobe_dac/32)-2*floor(strobe_dac/64))}
vsc6 sc6 0 {vdd*floor(strobe_dac/64)}
vpu0 pu0 0 {vdd*(1-(rtt_code-2*floor(rtt_code/2)))}
vpu1 pu1 0 {vdd*(1-(floor(rtt_code/2)-2*floor(rtt_code/4)))}
vpu2 pu2 0 {vdd*(1-(floor(rtt_code/4)-2*floor(rtt_code/8)))}
vpu3 pu3 0 {vdd*(1-(floor(rtt_code/8)-2*floor(rtt_code/16)))}
vpu4 pu4 0 {vdd*(1-(floor(rtt_code/16)-2*floor(rtt_code/32)))}
vpu5 pu5 0 {vdd*(1-floor(rtt_code/32))}
vcal cal 0 0

* module 8's pins: the flex's far-end rppd behind each source, pads and calibrated termination
XRdp srcdp dp 0 rppd w=20u l=3.58u b=0 m=1
XRdn srcdn dn 0 rppd w=20u l=3.58u b=0 m=1
XRsp srcsp sp 0 rppd w=20u l=3.58u b=0 m=1
XRsn srcsn sn 0 rppd w=20u l=3.58u b=0 m=1
xpaddp dp vdd 0 pad
xpaddn dn vdd 0 pad
xpadsp sp vdd 0 pad
xpadsn sn vdd 0 pad
xtermdp dp pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
xtermdn dn pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
xtermsp sp pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
xtermsn sn pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term

* data and strobe receivers
xfed qd qdb dp dn cal ofpd ofnd vdd 0 rx_fe
xdacd ofpd ofnd dc0 dc1 dc2 dc3 dc4 dc5 dc6 vdd 0 rx_dac
xfes qs qsb sp sn cal ofps ofns vdd 0 rx_fe
xdacs ofps ofns sc0 sc1 sc2 sc3 sc4 sc5 sc6 vdd 0 rx_dac

* data path. Every bit's receiver, DAC and match are the same circuit on the same pins' waves, so
* one data path stands for each bit's and feeds both samplers. Its match drives one sampler more than
* in the circuit, which errs on the safe side: at ss a match per bit passed code 18, which this deck
* fails, for 16 % more CPU a probe (hand run)
xmatch dm qd vdd 0 match

* one delay code's strobe path: delay line at the code, strobe_dist, the nearest bit's sampler at ck,
* the farthest's at ckf, and the six between as one stand-in at ckf, inputs quiet (sampler_x6: every
* device m x6, written by benches/strobe.py), since strobe_dist reaches their taps only through its wire
.subckt strobe_path ck qr qf ckf qrf qff in d vdd delay_code=16
vs0 s0 0 {vdd*(delay_code-2*floor(delay_code/2))}
vs1 s1 0 {vdd*(floor(delay_code/2)-2*floor(delay_code/4))}
vs2 s2 0 {vdd*(floor(delay_code/4)-2*floor(delay_code/8))}
vs3 s3 0 {vdd*(floor(delay_code/8)-2*floor(delay_code/16))}
vs4 s4 0 {vdd*(floor(delay_code/16)-2*floor(delay_code/32))}
vs5 s5 0 {vdd*floor(delay_code/32)}
xdly sd in s0 s1 s2 s3 s4 s5 vdd 0 dly_line
xdist ck ckf sd vdd 0 strobe_dist
xsamp qr qf d ck vdd 0 sampler
xsampf qrf qff d ckf vdd 0 sampler
xquiet qrq qfq 0 ckf vdd 0 sampler_x6
.ends

* both receivers' latches armed and their state low, held while the operating point is found
.ic v(xfed.xp)={vdd} v(xfed.fp)=0 v(xfed.p2)={vdd} v(xfed.pd)=0 v(xfed.p4)={vdd} v(xfed.p5)=0 v(xfed.rpb)={vdd}
.ic v(xfed.xn)=0 v(xfed.fn)={vdd} v(xfed.n2)=0 v(xfed.nd)={vdd} v(xfed.n4)=0 v(xfed.n5)={vdd} v(xfed.rn)=0
.ic v(xfed.sp)=0 v(xfed.snb)={vdd} v(qd)=0 v(qdb)={vdd}
.ic v(xfes.xp)={vdd} v(xfes.fp)=0 v(xfes.p2)={vdd} v(xfes.pd)=0 v(xfes.p4)={vdd} v(xfes.p5)=0 v(xfes.rpb)={vdd}
.ic v(xfes.xn)=0 v(xfes.fn)={vdd} v(xfes.n2)=0 v(xfes.nd)={vdd} v(xfes.n4)=0 v(xfes.n5)={vdd} v(xfes.rn)=0
.ic v(xfes.sp)=0 v(xfes.snb)={vdd} v(qs)=0 v(qsb)={vdd}

.options klu chgtol=1e-13 abstol=1e-10 vntol=1e-5
* a 20 ps step cap makes match and the delay line both about 17 ps slower than a 10 ps cap does, and
* moves their difference by 3 ps at most (hand run, tt, code 16) at half the cost
.control
set num_threads=1
set wr_singlescale
tran 10p $&stop_s 0 20p
.endc

* the probe's delay codes: the first code's strobe path on qs and dm themselves, each other code's
* on ideal copies of them, which carry one path's load; then the vectors written to probe.txt
* (written by benches/strobe.py)
.include strobe_paths.sp
.end
