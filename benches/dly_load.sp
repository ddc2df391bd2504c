dly_load: strobe edges at the samplers and match against dly_line, code 0, under the whole strobe load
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

* strobe path at code 0, eight bits' samplers and the deserialiser on the strobe
xdly out in 0 0 0 0 0 0 vdd 0 dly_line
xdist ck out vdd 0 strobe_dist
xq0 qr0 qf0 0 ck vdd 0 sampler
xq1 qr1 qf1 0 ck vdd 0 sampler
xq2 qr2 qf2 0 ck vdd 0 sampler
xq3 qr3 qf3 0 ck vdd 0 sampler
xq4 qr4 qf4 0 ck vdd 0 sampler
xq5 qr5 qf5 0 ck vdd 0 sampler
xq6 qr6 qf6 0 ck vdd 0 sampler
xq7 qr7 qf7 0 ck vdd 0 sampler
xdes w0 w1 w2 w3 w4 w5 w6 w7 clk200r qr0 qf0 ck vdd vdd 0 deser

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
let ckr = -1
let ckf = -1
meas tran tr trig v(in) val=vh rise=3 targ v(out) val=vh rise=3
meas tran tm trig v(din) val=vh rise=3 targ v(dout) val=vh rise=3
meas tran ckr trig v(ck) val=v10 rise=3 targ v(ck) val=v90 rise=3
meas tran ckf trig v(ck) val=v90 fall=3 targ v(ck) val=v10 fall=3
if tr le 0 or tm le 0
  echo "error: no edge through the line or the match"
  quit 1
end
if ckr le 0 or ckf le 0
  echo "error: no strobe edge at the samplers"
  quit 1
end
let delay0_rise_ps = tr*1e12
let match_error_ps = (tm - tr)*1e12
let ck_rise_ps = ckr*1e12
let ck_fall_ps = ckf*1e12
echo "delay0_rise_ps = $&delay0_rise_ps"
echo "match_error_ps = $&match_error_ps"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
.endc
.end
