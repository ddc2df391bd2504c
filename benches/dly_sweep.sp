dly_sweep: dly_line at all 64 codes, 800 MHz, loaded by strobe_dist
.include $ROOT/spice/dly_line.sp
.include $ROOT/spice/strobe_dist.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0

* 800 MHz, 40 ps edges, through kit inverters
vck ck0 0 pulse(0 {vdd} 200p 40p 40p 585p 1250p)
xa ck1 ck0 vdd 0 sg13g2_inv_1
xb in ck1 vdd 0 sg13g2_inv_2

* strobe_dist is the line's whole load: the eight samplers and the deserialiser behind it move the
* line's output edge by under 0.01 ps (tt, codes 0 and 63) and cost five times the line's own run;
* benches/dly_load.sp measures the strobe edges under them
xdly out in s0 s1 s2 s3 s4 s5 vdd 0 dly_line
xdist ck ckf out vdd 0 strobe_dist

.control
set num_threads=1
* every code in turn; benches/delay.sp takes the 15 around the carries
let codes = vector(64)
let count = length(codes)
let vv = @vdd[dc]
let vh = vv/2
let dr = vector(count)*0
let df = vector(count)*0
let dprev = 0
let i = 0
while i lt count
  let c = codes[i]
  let k = c
  alter vs0 dc = vv*(k%2)
  let k = floor(k/2)
  alter vs1 dc = vv*(k%2)
  let k = floor(k/2)
  alter vs2 dc = vv*(k%2)
  let k = floor(k/2)
  alter vs3 dc = vv*(k%2)
  let k = floor(k/2)
  alter vs4 dc = vv*(k%2)
  let k = floor(k/2)
  alter vs5 dc = vv*(k%2)
* room for the jump to the next measured code
  let tstop = 5n + dprev
  if i = 0
    let tstop = 6n
  end
  tran 5p $&tstop
  let tr = -1
  let tf = -1
  meas tran tin when v(in)=vh rise=3
  meas tran tinf when v(in)=vh fall=3
  if i = 0
    meas tran tr trig v(in) val=vh rise=3 targ v(out) val=vh rise=3
    meas tran tf trig v(in) val=vh fall=3 targ v(out) val=vh fall=3
  else
* the edge that leaves within 300 ps before and 950 ps after the last code's delay
    let t1 = tin + dprev - 300p
    let t2 = tinf + dprev - 300p
    let tout = -1
    let toutf = -1
    meas tran tout when v(out)=vh rise=1 td=$&t1
    meas tran toutf when v(out)=vh fall=1 td=$&t2
    if tout gt 0 and toutf gt 0
      let tr = tout - tin
      let tf = toutf - tinf
    end
  end
  if tr le 0 or tf le 0
    echo "error: no output edge at code $&c"
    quit 1
  end
  let dr[i] = tr
  let df[i] = tf
  let dprev = (tr + tf)/2
  destroy all
  let i = i + 1
end

* every step
let stepr = dr[1,63] - dr[0,62]
let stepf = df[1,63] - df[0,62]
let d = (dr + df)/2
let last = count - 1
let range_ui = (d[last] - d[0])/625e-12
let step_ps = vecmax(stepr)*1e12
if vecmax(stepf) gt vecmax(stepr)
  let step_ps = vecmax(stepf)*1e12
end
let min_step_ps = vecmin(stepr)*1e12
if vecmin(stepf) lt vecmin(stepr)
  let min_step_ps = vecmin(stepf)*1e12
end
let monotonic = min_step_ps gt 0
let delay0_ps = d[0]*1e12
let delay63_ps = d[last]*1e12
let duty0_ps = (df[0] - dr[0])*1e12
let duty63_ps = (df[last] - dr[last])*1e12
let duty_ps = vecmax(abs(df - dr))*1e12
echo "range_ui = $&range_ui"
echo "step_ps = $&step_ps"
echo "min_step_ps = $&min_step_ps"
echo "monotonic = $&monotonic"
echo "delay0_ps = $&delay0_ps"
echo "delay63_ps = $&delay63_ps"
echo "duty0_ps = $&duty0_ps"
echo "duty63_ps = $&duty63_ps"
echo "duty_max_ps = $&duty_ps"
.endc
.end
