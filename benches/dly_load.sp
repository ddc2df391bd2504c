dly_load: strobe edges at the nearest and farthest samplers and match against dly_line, code 0, under the whole strobe load
.include $ROOT/spice/dly_line.sp
.include $ROOT/spice/match.sp
.include $ROOT/spice/strobe_dist.sp
.include $ROOT/spice/sampler.sp
.include $ROOT/spice/deser.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* 800 MHz, 40 ps edges, through kit inverters; data path and strobe path driven alike
vck ck0 0 pulse(0 {vdd} 200p 40p 40p 585p 1250p)
xa ck1 ck0 vdd 0 sg13g2_inv_1
xb in ck1 vdd 0 sg13g2_inv_2
xc1 dck1 ck0 vdd 0 sg13g2_inv_1
xc2 din dck1 vdd 0 sg13g2_inv_2

* strobe path at code 0; the data bit's sampler and the deserialiser at the nearest tap, the seven
* other bits' samplers at the farthest (strobe_dist reaches the middle taps only through its wire)
xdly out in 0 0 0 0 0 0 vdd 0 dly_line
xdist ck ckf out vdd 0 strobe_dist
xq1 qr1 qf1 0 ckf vdd 0 sampler
xq2 qr2 qf2 0 ckf vdd 0 sampler
xq3 qr3 qf3 0 ckf vdd 0 sampler
xq4 qr4 qf4 0 ckf vdd 0 sampler
xq5 qr5 qf5 0 ckf vdd 0 sampler
xq6 qr6 qf6 0 ckf vdd 0 sampler
xq7 qr7 qf7 0 ckf vdd 0 sampler
xdes w0 w1 w2 w3 w4 w5 w6 w7 clk200r dqr dqf ck vdd vdd 0 deser

* data path: match with its own load, the data sampler
xmat dout din vdd 0 match
xqd dqr dqf dout ck vdd 0 sampler

.control
set num_threads=1
let vv = @vdd[dc]
let vh = vv/2
let v10 = 0.1*vv
let v90 = 0.9*vv
tran 5p 6n
let tr = -1
let tm = -1
let nrise = -1
let nfall = -1
let frise = -1
let ffall = -1
let dnr = -1
let dnf = -1
let dfr = -1
let dff = -1
meas tran tr trig v(in) val=vh rise=3 targ v(out) val=vh rise=3
meas tran tm trig v(din) val=vh rise=3 targ v(dout) val=vh rise=3
* edges 10-90 % at both taps; vectors are not named after nodes, which would shadow v(ckf)
meas tran nrise trig v(ck) val=v10 rise=3 targ v(ck) val=v90 rise=3
meas tran nfall trig v(ck) val=v90 fall=3 targ v(ck) val=v10 fall=3
meas tran frise trig v(ckf) val=v10 rise=3 targ v(ckf) val=v90 rise=3
meas tran ffall trig v(ckf) val=v90 fall=3 targ v(ckf) val=v10 fall=3
* line output to each tap
meas tran dnr trig v(out) val=vh rise=3 targ v(ck) val=vh rise=3
meas tran dnf trig v(out) val=vh fall=3 targ v(ck) val=vh fall=3
meas tran dfr trig v(out) val=vh rise=3 targ v(ckf) val=vh rise=3
meas tran dff trig v(out) val=vh fall=3 targ v(ckf) val=vh fall=3
if tr le 0 or tm le 0
  echo "error: no edge through the line or the match"
  quit 1
end
if nrise le 0 or nfall le 0 or frise le 0 or ffall le 0
  echo "error: no strobe edge at the samplers"
  quit 1
end
if dnr le 0 or dnf le 0 or dfr le 0 or dff le 0
  echo "error: no strobe edge through strobe_dist"
  quit 1
end
let delay0_rise_ps = tr*1e12
let match_error_ps = (tm - tr)*1e12
let ck_rise_ps = nrise*1e12
let ck_fall_ps = nfall*1e12
let ckf_rise_ps = frise*1e12
let ckf_fall_ps = ffall*1e12
let dist_delay_ps = (dnr + dnf)/2*1e12
let far_skew_ps = (dfr + dff - dnr - dnf)/2*1e12
echo "delay0_rise_ps = $&delay0_rise_ps"
echo "match_error_ps = $&match_error_ps"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "ckf_rise_ps = $&ckf_rise_ps"
echo "ckf_fall_ps = $&ckf_fall_ps"
echo "dist_delay_ps = $&dist_delay_ps"
echo "far_skew_ps = $&far_skew_ps"
.endc
.end
