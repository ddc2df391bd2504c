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
* bottom (forced low) and from the top (forced high). The bench finds the same two codes from
* the middle outward: from a guess, steps of 1, 2, 4 ... until the answer changes, then
* halving; the low edge is guessed at 62, the high one 3 codes above it.
let side = 0
let found = vector(2)
let probes = 0
let bad = 0
let unread = 0
while side < 2
  if side = 0
    let pre = 127
    let yes = 0
    let no = 127
    let guess = 62
  else
    let pre = 0
    let yes = 127
    let no = 0
    let guess = found[0] + 3
  end
  let leap = 1
  let leaping = (guess le yes) ne (guess le no)
  let first = 1
  while abs(yes - no) > 1
    let code = floor((yes + no) / 2)
    if leaping
      let code = guess
    end
    let bit = 0
    foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
      let b0 = vs * (floor(64 / 2^bit) - 2 * floor(64 / 2^(bit + 1)))
      let b1 = vs * (floor(pre / 2^bit) - 2 * floor(pre / 2^(bit + 1)))
      let b2 = vs * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
      alter @{$src}[pwl] = [ 0 $&b0 0.2n $&b0 0.22n $&b1 1n $&b1 1.02n $&b2 ]
      let bit = bit + 1
    end
    * a failed meas keeps the last value: start each probe from an impossible one
    let qpre = -1
    let qmin = -1
    let qmax = -1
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
    let unread = unread + (qpre lt -0.5) + (qmin lt -0.5) + (qmax lt -0.5)
    let ready = ((side eq 0) and (qpre gt (0.8 * vs))) or ((side eq 1) and (qpre lt (0.2 * vs)))
    let moved = ((side eq 0) and (qmin lt (vs / 2))) or ((side eq 1) and (qmax gt (vs / 2)))
    let bad = bad + 1 - ready
    let probes = probes + 1
    if moved
      let yes = code
    else
      let no = code
    end
    * leaps: away from the forced end if forced, else toward it, until the answer changes
    if leaping
      if first
        let was = moved
        let ahead = (2 * (yes gt no) - 1) * (1 - 2 * moved)
        let first = 0
      end
      if moved ne was
        let leaping = 0
      end
      let guess = code + ahead * leap
      let leap = 2 * leap
      if (guess le yes) eq (guess le no)
        let leaping = 0
      end
    end
  end
  let found[side] = no
  let side = side + 1
end

let code_lo = found[0]
let code_hi = found[1]
* the window's middle rounded down, as rtl/offset_train.sv keeps it
let code = floor((code_lo + code_hi) / 2)


* pulses: half-sine, 300 ps at the base, peak a at the pads, both polarities at one height; the
* trained code from the operating point on, so no code step kicks the coupled gates, and the
* state starts low from its initial condition; the first pulse is positive. The first starts
* at 1.5 ns: released from its initial condition, the quiet latch node x1.xn rests within
* 52 uV at 1 ns and 10 uV at 2 ns (ss); every figure matched the 3 ns start at ss
let ui = 625p
let width = 300p
let start = 1.5n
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

* each pulse owns the time from its start to the next pulse's start, and is decided by
* 450 ps after its peak (the next one starts 475 ps after it)
let deadline = 450p
let begins = peaks - width / 2
let ends = vector(count)
let k = 0
while k < count - 1
  let ends[k] = begins[k + 1]
  let k = k + 1
end
let ends[count - 1] = tend

let bit = 0
foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
  let lev = vs * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter @{$src}[pwl] = [ 0 $&lev 1n $&lev ]
  let bit = bit + 1
end

* threshold: bisection of a in [0, 17 mV] if 17 mV passes, else in [17, 68 mV] with 68 mV
* untried; brackets for the whole pattern (no error of any kind), for no positive and for no
* negative pulse missed; the pattern's first, then each polarity's
let resolution = 0.5m
let steps = 14
let untried = 68m
let lo = vector(3) * 0
let hi = vector(3) * 0
let verdict = vector(3) * 0
let missed_pos = 0
let missed_neg = 0
let added = 0
let state_errors = 0
let errors = 0
let latency = 0
let late = 0
let lost = 0
let trial_missed_pos = 0
let trial_missed_neg = 0
let trial_added = 0
let trial_states = 0
let a = 17m
let trial = 0
let searching = 1
while searching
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

  * steps of the run, the state at their ends
  let half = vs / 2
  let last = length(time) - 1
  let t0 = time[0,last - 1]
  let t1 = time[1,last]
  let q0 = v(q)[0,last - 1]
  let q1 = v(q)[1,last]
  * counts over the steps, and the state at a time; defined after the run, since a function
  * fails on a vector that did not exist when it was defined
  define count_of(mask) floor(mean(mask) * length(mask) + 0.5)
  define hits(tx) count_of((t1 ge tx) * (t0 lt tx))
  define level(tx) mean((t1 ge tx) * (t0 lt tx) * (q0 + (q1 - q0) * (tx - t0) / (t1 - t0))) * length(t1)

  * latch firings: xp falls, xn rises; crossings of the state
  let low_xp = v(x1.xp) lt half
  let high_xn = v(x1.xn) gt half
  let fire_pos = low_xp[1,last] gt low_xp[0,last - 1]
  let fire_neg = high_xn[1,last] gt high_xn[0,last - 1]
  let rise = (q1 ge half) * (q0 lt half)
  let fall = (q1 lt half) * (q0 ge half)
  let slope = (q1 - q0) * (rise + fall) + 1 - rise - fall
  let crossing = t0 + (half - q0) * (t1 - t0) / slope

  * firings before the first pulse
  let trial_missed_pos = 0
  let trial_missed_neg = 0
  let trial_added = count_of((fire_pos + fire_neg) * (t1 lt begins[0]))
  let trial_states = 0
  let late = 0
  let k = 0
  while k < count
    let sign = 1 - 2 * (k - 2 * floor(k / 2))
    let inside = (t1 ge begins[k]) * (t1 lt ends[k])
    let in_time = (t1 ge begins[k]) * (t1 le peaks[k] + deadline)
    if sign > 0
      let own = fire_pos
      let other = fire_neg
      let edge = rise
    else
      let own = fire_neg
      let other = fire_pos
      let edge = fall
    end
    let own_all = count_of(own * inside)
    let own_in_time = count_of(own * in_time)
    let other_all = count_of(other * inside)

    * the state before, at the deadline and at the end of the pulse's time
    let before = begins[k] - 20p
    let decided = peaks[k] + deadline
    let after = ends[k] - 20p
    let unread = unread + abs(hits(before) - 1) + abs(hits(decided) - 1) + abs(hits(after) - 1)
    let was = (1 - sign) / 2
    let now = (1 + sign) / 2
    let right_before = abs(level(before) / vs - was) lt 0.5
    let right_decided = abs(level(decided) / vs - now) lt 0.5
    let right_after = abs(level(after) / vs - now) lt 0.5

    * missed: its latch did not fire in time, or the state it found right was not set; a
    * missed pulse leaves the state wrong until the next detected edge (a state error, not a
    * miss); added: the other latch's firings and the own latch's beyond one
    let miss = 1 - (own_in_time gt 0) * (1 - right_before * (1 - right_decided))
    if sign > 0
      let trial_missed_pos = trial_missed_pos + miss
    else
      let trial_missed_neg = trial_missed_neg + miss
    end
    let trial_added = trial_added + other_all + (own_all gt 1) * (own_all - 1)
    let trial_states = trial_states + 1 - right_decided * right_after

    * latency: the state's crossing in the pulse's direction, from 100 ps before its peak
    let window = edge * (t1 ge peaks[k] - 100p) * inside
    let first = vecmin(crossing * window + 1 - window)
    if first < 1
      if first - peaks[k] > late
        let late = first - peaks[k]
      end
    else
      if trial = 0
        let lost = lost + 1
      end
    end
    let k = k + 1
  end
  destroy
  setplot const

  let wrong = trial_missed_pos + trial_missed_neg + trial_added
  let verdict[0] = (wrong + trial_states) eq 0
  let verdict[1] = trial_missed_pos eq 0
  let verdict[2] = trial_missed_neg eq 0
  let a_mv = 1000 * a
  echo "search: $&a_mv mV, missed $&trial_missed_pos positive and $&trial_missed_neg negative, added $&trial_added, state errors $&trial_states"
  if trial = 0
    let missed_pos = trial_missed_pos
    let missed_neg = trial_missed_neg
    let added = trial_added
    let state_errors = trial_states
    let errors = wrong
    let latency = late
    let lo = 17m * (1 - verdict)
    let hi = verdict * 17m + (1 - verdict) * untried
  else
    let b = 0
    while b < 3
      if (a > lo[b]) and (a < hi[b])
        if verdict[b]
          let hi[b] = a
        else
          let lo[b] = a
        end
      end
      let b = b + 1
    end
  end
  let trial = trial + 1

  * next height: the middle of the first bracket still wider than the resolution
  let searching = 0
  let b = 2
  while b >= 0
    if hi[b] - lo[b] > resolution
      let searching = 1
      let a = (lo[b] + hi[b]) / 2
    end
    let b = b - 1
  end
  if trial > steps
    let searching = 0
  end
end

let latency_ps = 1e12 * latency
let threshold_mv = 1000 * hi[0]
let threshold_pos_mv = 1000 * hi[1]
let threshold_neg_mv = 1000 * hi[2]
let resolution_mv = 1000 * (hi[0] - lo[0])
let resolution_pos_mv = 1000 * (hi[1] - lo[1])
let resolution_neg_mv = 1000 * (hi[2] - lo[2])
let floor_mv = 1000 * lo[0]
let floor_pos_mv = 1000 * lo[1]
let floor_neg_mv = 1000 * lo[2]
if unread > 0
  echo "error: the state was not read at $&unread times"
else
  echo "code = $&code"
  echo "trim_unset_probes = $&bad"
  echo "pulses = $&count"
  echo "errors = $&errors"
  echo "missed_pos = $&missed_pos"
  echo "missed_neg = $&missed_neg"
  echo "added = $&added"
  echo "state_errors = $&state_errors"
  if errors + state_errors + lost = 0
    echo "latency_ps = $&latency_ps"
  else
    echo "note: latency not measured, pulses lost at 17 mV"
  end
  if hi[0] < untried
    echo "threshold_mv = $&threshold_mv"
    echo "threshold_resolution_mv = $&resolution_mv"
  else
    echo "note: threshold not measured, pulses lost or added up to $&floor_mv mV"
  end
  if hi[1] < untried
    echo "threshold_pos_mv = $&threshold_pos_mv"
    echo "threshold_pos_resolution_mv = $&resolution_pos_mv"
  else
    echo "note: positive threshold not measured, positive pulses missed up to $&floor_pos_mv mV"
  end
  if hi[2] < untried
    echo "threshold_neg_mv = $&threshold_neg_mv"
    echo "threshold_neg_resolution_mv = $&resolution_neg_mv"
  else
    echo "note: negative threshold not measured, negative pulses missed up to $&floor_neg_mv mV"
  end
end
.endc
.end
