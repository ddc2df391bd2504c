delay: dly_line code sweep at 800 MHz, loaded by strobe_dist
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
* the codes on each side of every binary carry, where a binary-weighted line has its largest
* steps, and the carry into bit 4 again with bit 5 set, the largest step of a 64-code sweep at ss;
* between carries each step is bit 0's, as the bits add within 1 ps
compose codes values 0 1 2 3 4 7 8 15 16 31 32 47 48 62 63
let count = length(codes)
let vv = @vdd[dc]
let vh = vv/2
let dr = vector(count)*0
let df = vector(count)*0
let dprev = 0
let lead = 0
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
* the second rising and falling edges, a whole cycle behind the first: at code 63 the first
* rising edge leaves 7.9 ps late at ss (0.6 at tt) and the first falling one 0.16 ps, while
* the second ones match the third to fifth within 0.02 ps (ss, codes 47 and 63)
* room for the search window below: the falling edge's window ends 950 ps after the last
* code's delay, 50 ps before the run ends
  let tstop = lead + dprev
  if i = 0
    let tstop = 4.75n
  end
  tran 5p $&tstop
  let tr = -1
  let tf = -1
  meas tran tin when v(in)=vh rise=2
  meas tran tinf when v(in)=vh fall=2
  if i = 0
    meas tran tr trig v(in) val=vh rise=2 targ v(out) val=vh rise=2
    meas tran tf trig v(in) val=vh fall=2 targ v(out) val=vh fall=2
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
  let lead = tinf + 1n
  destroy all
  let i = i + 1
end

* steps across 0-1, 1-2, 2-3, 3-4, 7-8, 15-16, 31-32, 47-48 and 62-63
compose upper values 1 2 3 4 6 8 10 12 14
compose lower values 0 1 2 3 5 7 9 11 13
let stepr = vector(9)*0
let stepf = vector(9)*0
let j = 0
while j lt 9
  let stepr[j] = dr[upper[j]] - dr[lower[j]]
  let stepf[j] = df[upper[j]] - df[lower[j]]
  let j = j + 1
end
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
