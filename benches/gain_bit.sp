gain bit: the receiver's gain, static threshold and 300 ps pulse threshold at cal 0 and cal 1
.include $ROOT/spice/rx_fe.sp
.include $ROOT/spice/rx_dac.sp

vdd vdd 0 {vdd}

* module pads: 50 ohm source, 50 ohm termination and 200 fF per pad; the sources carry the
* small-signal input and the half-sine pulses built in the control section
vsp sp 0 dc {vdd} ac 1 pwl(0 {vdd} 1n {vdd})
vsn sn 0 dc {vdd} ac 1 180 pwl(0 {vdd} 1n {vdd})
rsp sp inp 50
rsn sn inn 50
rtp inp vdd 50
rtn inn vdd 50
cpp inp 0 200f
cpn inn 0 200f

* code lines and gain bit through 1 kohm, 20 ps edges
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
vc5 c5s 0 0
vc6 c6s 0 {vdd}
vcal cals 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rc6 c6s c6 1k
rcal cals cal 1k

x1 q qb inp inn cal ofp ofn vdd 0 rx_fe
x2 ofp ofn c0 c1 c2 c3 c4 c5 c6 vdd 0 rx_dac
* next stage: about two inverter inputs
cq q 0 5f
cqb qb 0 5f

* a copy of the dac on its own code lines, outputs held where the loads balance, for the
* window's width in mV
vhp hp 0 0.6
vhn hn 0 0.6
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 0
vk5 k5 0 0
vk6 k6 0 0
x3 hp hn k0 k1 k2 k3 k4 k5 k6 vdd 0 rx_dac

* both latches armed and the state low at the start
.ic v(q)=0 v(qb)={vdd}
.ic v(x1.xp)={vdd} v(x1.fp)=0 v(x1.p2)={vdd} v(x1.pd)=0 v(x1.p4)={vdd} v(x1.p5)=0 v(x1.rpb)={vdd}
.ic v(x1.xn)=0 v(x1.fn)={vdd} v(x1.n2)=0 v(x1.nd)={vdd} v(x1.n4)=0 v(x1.n5)={vdd} v(x1.rn)=0

.option noopiter
.control
set num_threads=1
op
let vs = v(vdd)
set keep = "$&vs"
destroy
setplot const
let vs = $keep

let gain = vector(2)
let gain_1g = vector(2)
let lo = vector(2)
let hi = vector(2)
let trained = vector(2)
let static = vector(2)
let pulse = vector(2)
let measured = 0 * vector(2)
let bad = 0
let unmeasured = 0

* the pulse pattern of detect.sp: 300 ps half-sines, alternating, eight one UI apart and four
* isolated
let ui = 625p
let width = 300p
let start = 3n
let count = 12
let peaks = vector(count)
let k = 0
while k < count
  if k < 8
    let peaks[k] = start + width / 2 + k * ui
  else
    let peaks[k] = start + width / 2 + 7 * ui + (k - 7) * 2.5n
  end
  let k = k + 1
end
let tend = peaks[count - 1] + 1n

let cal = 0
while cal < 2
  let lev = cal * vs
  alter vcal dc = $&lev

  * amplifier gain, pads to ofp - ofn, at code 64 on a quiet line
  let bit = 0
  foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let lev = vs * (floor(64 / 2^bit) - 2 * floor(64 / 2^(bit + 1)))
    alter @{$src}[pwl] = [ 0 $&lev 1n $&lev ]
    let bit = bit + 1
  end
  ac lin 10 100meg 1g
  let g = abs((v(ofp) - v(ofn)) / (v(inp) - v(inn)))
  let g0 = g[0]
  let g1 = g[9]
  set keep0 = "$&g0"
  set keep1 = "$&g1"
  destroy
  setplot const
  let gain[cal] = $keep0
  let gain_1g[cal] = $keep1

  * quiet-line window: the search of rx_trim.sp, forced from the bottom and from the top
  let side = 0
  while side < 2
    if side = 0
      let pre = 127
      let yes = 0
      let no = 127
    else
      let pre = 0
      let yes = 127
      let no = 0
    end
    while abs(yes - no) > 1
      let code = floor((yes + no) / 2)
      let bit = 0
      foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
        let b0 = vs * (floor(64 / 2^bit) - 2 * floor(64 / 2^(bit + 1)))
        let b1 = vs * (floor(pre / 2^bit) - 2 * floor(pre / 2^(bit + 1)))
        let b2 = vs * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
        alter @{$src}[pwl] = [ 0 $&b0 0.2n $&b0 0.22n $&b1 1n $&b1 1.02n $&b2 ]
        let bit = bit + 1
      end
      tran 20p 3.2n
      meas tran qpre find v(q) at=0.98n
      meas tran qmin min v(q) from=1.02n to=3.2n
      meas tran qmax max v(q) from=1.02n to=3.2n
      set keep0 = "$&qpre"
      set keep1 = "$&qmin"
      set keep2 = "$&qmax"
      destroy
      setplot const
      let qpre = $keep0
      let qmin = $keep1
      let qmax = $keep2
      let ready = ((side eq 0) and (qpre gt (0.8 * vs))) or ((side eq 1) and (qpre lt (0.2 * vs)))
      let moved = ((side eq 0) and (qmin lt (vs / 2))) or ((side eq 1) and (qmax gt (vs / 2)))
      let bad = bad + 1 - ready
      if moved
        let yes = code
      else
        let no = code
      end
    end
    if side = 0
      let lo[cal] = no
    else
      let hi[cal] = no
    end
    let side = side + 1
  end
  let code = floor((lo[cal] + hi[cal]) / 2 + 0.5)
  let trained[cal] = code

  * static threshold: half the window in mV, each edge halfway between the last forced and the
  * first free code; shift = (current sunk from ofp - current sunk from ofn) / gm of one input
  let edges = vector(5)
  let edges[0] = code
  let edges[1] = lo[cal] - 1
  let edges[2] = lo[cal]
  let edges[3] = hi[cal]
  let edges[4] = hi[cal] + 1
  let sunk = vector(5)
  let gm = 0
  let k = 0
  while k < 5
    let c = edges[k]
    let bit = 0
    foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
      let lev = vs * (floor(c / 2^bit) - 2 * floor(c / 2^(bit + 1)))
      alter @{$src}[pwl] = [ 0 $&lev 1n $&lev ]
      alter vk$&bit dc = $&lev
      let bit = bit + 1
    end
    op
    let vp = v(ofp)
    let vn = v(ofn)
    let g = @n.x1.xn1.nsg13_lv_nmos[gm]
    let now = i(vhp) - i(vhn)
    set keep0 = "$&vp"
    set keep1 = "$&vn"
    set keep2 = "$&g"
    set keep3 = "$&now"
    destroy
    setplot const
    if k = 0
      let gm = $keep2
      alter vhp dc = $keep0
      alter vhn dc = $keep1
    else
      let sunk[k] = $keep3 / gm
    end
    let k = k + 1
  end
  let static[cal] = (sunk[3] + sunk[4] - sunk[1] - sunk[2]) / 4

  * 300 ps pulse threshold at the trained code: bisection between 0 and 96 mV, 0.375 mV
  let bit = 0
  foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let lev = vs * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter @{$src}[pwl] = [ 0 $&lev 1n $&lev ]
    let bit = bit + 1
  end
  let low = 0
  let high = 96m
  let a = high
  let trial = 0
  while trial < 9
    set wave_p = "0 $&vs"
    set wave_n = "0 $&vs"
    let k = 0
    while k < count
      let sign = 1 - 2 * (k - 2 * floor(k / 2))
      let j = 0
      while j < 9
        let t = peaks[k] - width / 2 + j * width / 8
        let dv = sign * a * sin(pi * j / 8)
        let vp = vs + dv
        let vn = vs - dv
        set wave_p = "$wave_p $&t $&vp"
        set wave_n = "$wave_n $&t $&vn"
        let j = j + 1
      end
      let k = k + 1
    end
    alter @vsp[pwl] = [ $wave_p ]
    alter @vsn[pwl] = [ $wave_n ]
    tran 5p $&tend
    * every latch firing beyond one a pulse is an error, wherever it falls
    let fired = v(x1.xp) lt (vs / 2)
    let last = length(fired) - 1
    let rises = fired[1,last] gt fired[0,last - 1]
    let firings_pos = mean(rises) * length(rises)
    let fired = v(x1.xn) gt (vs / 2)
    let rises = fired[1,last] gt fired[0,last - 1]
    let firings_neg = mean(rises) * length(rises)
    let wrong = abs(firings_pos - count / 2) + abs(firings_neg - count / 2)
    let k = 0
    while k < count
      let sign = 1 - 2 * (k - 2 * floor(k / 2))
      let before = peaks[k] - width / 2 - 20p
      let after = peaks[k] + 450p
      meas tran qa find v(q) at=$&before
      meas tran qb find v(q) at=$&after
      let was = 1 - (sign + 1) / 2
      let now = (sign + 1) / 2
      let wrong = wrong + (abs(qb / vs - now) gt 0.5) + (abs(qa / vs - was) gt 0.5)
      let k = k + 1
    end
    set keep0 = "$&wrong"
    destroy
    setplot const
    let wrong = $keep0
    if trial = 0
      if wrong > 0
        let unmeasured = unmeasured + 1
        let trial = 9
      else
        let measured[cal] = 1
      end
    else
      if wrong = 0
        let high = a
      else
        let low = a
      end
    end
    let a = (low + high) / 2
    let trial = trial + 1
  end
  let pulse[cal] = high
  let cal = cal + 1
end

* the step: how much cal 1 lowers the gain and raises the thresholds
let gain_step_pct = 100 * (1 - gain[1] / gain[0])
let gain_1g_step_pct = 100 * (1 - gain_1g[1] / gain_1g[0])
let static_step_pct = 100 * (static[1] / static[0] - 1)
if bad > 0
  echo "error: the end codes did not set the state in $&bad probes"
end
if unmeasured > 0
  echo "error: 96 mV pulses were not all detected in $&unmeasured of the two settings"
end
let g0 = gain[0]
let g1 = gain[1]
let h0 = gain_1g[0]
let h1 = gain_1g[1]
let c0 = trained[0]
let c1 = trained[1]
let w0 = hi[0] - lo[0] + 1
let w1 = hi[1] - lo[1] + 1
let s0 = 1000 * static[0]
let s1 = 1000 * static[1]
let p0 = 1000 * pulse[0]
let p1 = 1000 * pulse[1]
echo "gain_cal0 = $&g0"
echo "gain_cal1 = $&g1"
echo "gain_step_pct = $&gain_step_pct"
echo "gain_1g_cal0 = $&h0"
echo "gain_1g_cal1 = $&h1"
echo "gain_1g_step_pct = $&gain_1g_step_pct"
echo "code_cal0 = $&c0"
echo "code_cal1 = $&c1"
echo "window_codes_cal0 = $&w0"
echo "window_codes_cal1 = $&w1"
echo "static_mv_cal0 = $&s0"
echo "static_mv_cal1 = $&s1"
echo "static_step_pct = $&static_step_pct"
if measured[0]
  echo "pulse_mv_cal0 = $&p0"
end
if measured[1]
  echo "pulse_mv_cal1 = $&p1"
end
if measured[0] and measured[1]
  let pulse_step_pct = 100 * (pulse[1] / pulse[0] - 1)
  echo "pulse_step_pct = $&pulse_step_pct"
end
.endc
.end
