17 mV, 300 ps pulses at the trained code: alternating one UI apart, and isolated
.include $ROOT/spice/rx_fe.sp
.include $ROOT/spice/rx_dac.sp

vdd vdd 0 {vdd}

* module pads: 50 ohm source, 50 ohm termination and 200 fF per pad; the sources carry
* half-sine pulses built in the control section, so a source swing of a gives a at the pads
vsp sp 0 pwl(0 {vdd} 1n {vdd})
vsn sn 0 pwl(0 {vdd} 1n {vdd})
rsp sp inp 50
rsn sn inn 50
rtp inp vdd 50
rtn inn vdd 50
cpp inp 0 200f
cpn inn 0 200f

* code lines through 1 kohm, 20 ps edges; each probe holds code 64, then the opposite end
* of the range for 0.8 ns to set the state, then the probed code for 2.2 ns
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
vc5 c5s 0 0
vc6 c6s 0 {vdd}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rc6 c6s c6 1k
vcal cal 0 0

x1 q qb inp inn cal ofp ofn vdd 0 rx_fe
x2 ofp ofn c0 c1 c2 c3 c4 c5 c6 vdd 0 rx_dac
* next stage: about two inverter inputs
cq q 0 5f
cqb qb 0 5f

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
setplot const
let vs = $keep

* trained code: the search of rx_trim.sp
* forced: q leaves the state set by the opposite end within the probe; searched from the
* bottom (forced low) and from the top (forced high)
let side = 0
let found = vector(2)
let probes = 0
let bad = 0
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
    let probes = probes + 1
    if moved
      let yes = code
    else
      let no = code
    end
  end
  let found[side] = no
  let side = side + 1
end

let code_lo = found[0]
let code_hi = found[1]
let code = floor((code_lo + code_hi) / 2 + 0.5)


* pulses: half-sine, 300 ps at the base, peak a at the pads (threshold: bisection of a on the
* same pattern, upward from 17 mV if that failed); the trained code from the operating point
* on, so no code step kicks the coupled gates, and the state starts low from its initial
* condition; the first pulse is positive. Every latch firing beyond one a pulse is an error,
* wherever it falls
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

let bit = 0
foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
  let lev = vs * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter @{$src}[pwl] = [ 0 $&lev 1n $&lev ]
  let bit = bit + 1
end

let a = 17m
let trial = 0
let errors = 0
let missed = 0
let added = 0
let latency = 0
let lo = 0
let hi = 17m
while trial < 4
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
  let fired = v(x1.xp) lt (vs / 2)
  let last = length(fired) - 1
  let rises = fired[1,last] gt fired[0,last - 1]
  let firings_pos = mean(rises) * length(rises)
  let fired = v(x1.xn) gt (vs / 2)
  let rises = fired[1,last] gt fired[0,last - 1]
  let firings_neg = mean(rises) * length(rises)
  let surplus = (firings_pos gt count / 2) * (firings_pos - count / 2) + (firings_neg gt count / 2) * (firings_neg - count / 2)
  let surplus = abs(surplus)
  let wrong = surplus
  let late = 0
  let lost = 0
  let half = vs / 2
  let k = 0
  while k < count
    let sign = 1 - 2 * (k - 2 * floor(k / 2))
    let before = peaks[k] - width / 2 - 20p
    let after = peaks[k] + 450p
    meas tran qa find v(q) at=$&before
    meas tran qb find v(q) at=$&after
    let was = 1 - (sign + 1) / 2
    let now = (sign + 1) / 2
    let miss = abs(qb / vs - now) gt 0.5
    let extra = abs(qa / vs - was) gt 0.5
    if trial = 0
      let missed = missed + miss
      let added = added + extra
      if miss + extra = 0
        let from = peaks[k] - 100p
        let tq = 0
        if sign > 0
          meas tran tq when v(q)=$&half rise=1 td=$&from
        else
          meas tran tq when v(q)=$&half fall=1 td=$&from
        end
        if tq < from
          let lost = lost + 1
        end
        if tq - peaks[k] > late
          let late = tq - peaks[k]
        end
      end
    end
    let wrong = wrong + miss + extra
    let k = k + 1
  end
  set keep0 = "$&wrong"
  set keep1 = "$&late"
  set keep2 = "$&lost"
  set keep3 = "$&surplus"
  destroy
  setplot const
  let wrong = $keep0
  if trial = 0
    let errors = wrong
    let extra_firings = $keep3
    let latency = $keep1
    let unmeasured = $keep2
    if wrong > 0
      let lo = a
      let hi = 4 * a
    end
    let a = (lo + hi) / 2
  else
    if wrong = 0
      let hi = a
    else
      let lo = a
    end
    let a = (lo + hi) / 2
  end
  let trial = trial + 1
end

let latency_ps = 1e12 * latency
let threshold_mv = 1000 * hi
echo "code = $&code"
echo "pulses = $&count"
echo "errors = $&errors"
echo "missed = $&missed"
echo "added = $&added"
echo "extra_firings = $&extra_firings"
if errors + unmeasured = 0
  echo "latency_ps = $&latency_ps"
else
  echo "note: latency not measured, pulses lost at 17 mV"
end
if hi < 4 * 17m
  echo "threshold_mv = $&threshold_mv"
else
  echo "note: threshold not measured, no pulse detected up to 68 mV"
end
.endc
.end
