receiver alone: trained code, dac step, static and 300 ps thresholds, latency, recovery, wide pulse, node peaks, wander
.control
* probed nodes: differential pairs (p then n), then single nodes; figure names drop the "x1."
set pairs = ( x1.gp x1.gn ofp ofn x1.g x1.gr )
set singles = ( x1.pa x1.na x1.xp x1.xn q )
.endc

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

* code lines through 1 kohm; the code is held from the operating point on, as training holds
* each code for 5 tau of the decision's dc path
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

* both latches armed and the state low at the start; the search alone sets qstart
.param qstart=0
.ic v(q)={qstart} v(qb)={vdd-qstart}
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
let half = vs / 2

* trained code: the search of detect.sp, which is that of rx_trim.sp and the logic
* forced: q leaves the held state within the probe; searched from the bottom (forced low) and
* from the top (forced high). From a guess, steps of 1, 2, 4 ... until the answer changes, then
* halving; the low edge is guessed at 62, the high one 3 codes above it. Training holds the
* opposite end, then the probed code, for 190 ns each, far longer than the decision's dc path
* settles; a probe here starts from the operating point at its code with the state held by
* .ic as the opposite end leaves it. An edge is found only if a probe on its side was forced
let side = 0
let found = vector(2)
let edge_lo = 0
let edge_hi = 0
let probes = 0
let unread = 0
while side < 2
  if side = 0
    let yes = 0
    let no = 127
    let guess = 62
  else
    let yes = 127
    let no = 0
    let guess = found[0] + 3
  end
  let held = vs * (1 - side)
  let leap = 1
  let leaping = (guess le yes) ne (guess le no)
  let first = 1
  while abs(yes - no) > 1
    let code = floor((yes + no) / 2)
    if leaping
      let code = guess
    end
    alterparam qstart = $&held
    reset
    let bit = 0
    foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
      let lev = vs * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
      alter $src dc = $&lev
      alter @{$src}[pwl] = [ 0 $&lev 1n $&lev ]
      let bit = bit + 1
    end
    * a failed meas keeps the last value: start each probe from an impossible one
    let qmin = -1
    let qmax = -1
    tran 20p 2.2n
    meas tran qmin min v(q) from=0 to=2.2n
    meas tran qmax max v(q) from=0 to=2.2n
    set keep1 = "$&qmin"
    set keep2 = "$&qmax"
    destroy
    setplot const
    let qmin = $keep1
    let qmax = $keep2
    let unread = unread + (qmin lt -0.5) + (qmax lt -0.5)
    let moved = ((side eq 0) and (qmin lt (vs / 2))) or ((side eq 1) and (qmax gt (vs / 2)))
    let probes = probes + 1
    if moved
      let yes = code
      if side = 0
        let edge_lo = 1
      else
        let edge_hi = 1
      end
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
alterparam qstart = 0
reset

let code_lo = found[0]
let code_hi = found[1]
* the window's middle rounded down, as rtl/offset_train.sv keeps it
let code = floor((code_lo + code_hi) / 2)
let window_ok = 0
if unread > 0
  echo "error: the state was not read in $&unread of the search's probes"
else
  if edge_lo * edge_hi = 0
    echo "error: the quiet-line window reaches the end of the code range (forced low somewhere: $&edge_lo, forced high somewhere: $&edge_hi)"
  else
    let window_ok = 1
    echo "window_lo = $&code_lo"
    echo "window_hi = $&code_hi"
    echo "code = $&code"
  end
end

* the decision's dc step: v(ofp) - v(ofn) at the operating point two codes either side of the
* trained code; the last one, at the trained code, leaves the code lines there. Each is a
* transient's first point, whose operating point holds the latches by .ic: at a code past the
* window a latch fires, and its re-arm ring has no dc solution of its own
let codes = vector(3)
let codes[0] = code - 2
let codes[1] = code + 2
let codes[2] = code
if codes[0] < 0
  let codes[0] = 0
end
if codes[1] > 127
  let codes[1] = 127
end
let split = vector(3)
let m = 0
while m < 3
  let c = codes[m]
  let bit = 0
  foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let lev = vs * (floor(c / 2^bit) - 2 * floor(c / 2^(bit + 1)))
    alter $src dc = $&lev
    alter @{$src}[pwl] = [ 0 $&lev 1n $&lev ]
    let bit = bit + 1
  end
  tran 20p 20p
  let d = v(ofp)[0] - v(ofn)[0]
  set keep = "$&d"
  destroy
  setplot const
  let split[m] = $keep
  let m = m + 1
end
let dc_step = (split[1] - split[0]) / (codes[1] - codes[0])
let dc_step_mv = 1000 * dc_step
echo "dc_step_mv = $&dc_step_mv"

* runs of isolated half-sine pulses at the trained code, the state low from its initial
* condition and the first pulse starting 1.5 ns in; peak a at the pads, differential.
* stage 1: 4 mV each way for the gain, then 17 mV each way for latency and the node peaks
* stage 2: 45 mV, 7 UI of quiet line for the wander, then 64 mV 400 ps wide each way
* stage 3: the isolated threshold, + - + - 2.5 ns apart, each polarity bisected on its own
* stage 4: the threshold one UI after an opposite 17 mV pulse: +17 then -b, 2.5 ns later
* -17 then +a
let ui = 625p
let deadline = 450p
let resolution = 0.5m
let top = 68m
let lo_pos = 0
let hi_pos = top
let lo_neg = 0
let hi_neg = top
let a_pos = top / 2
let a_neg = top / 2
let trials = 0
let stage_unread = 0
let search_unread = 0
let verdict_pos = 0
let verdict_neg = 0
let early = 0
let gain = 0
let gain_ok = 0
let dac_step = 0
let threshold_pos = 0
let threshold_neg = 0
let threshold_ok = vector(2)
let opposite_quiet = 0
let pk = 0
let at = 0
let odd = 0
let pk_mv = 0
let at_ps = 0
let top_dev = 0
let bottom_dev = 0
let in_peak = 0
let drift = 0
let stage = 1
while stage < 5
  let count = 4
  if stage = 2
    let count = 3
  end
  let peaks = vector(count)
  let signs = vector(count)
  let heights = vector(count)
  let widths = vector(count) * 0 + 300p
  let k = 0
  while k < count
    let signs[k] = 1 - 2 * (k - 2 * floor(k / 2))
    let peaks[k] = 1.65n + k * 2.5n
    let k = k + 1
  end
  if stage = 1
    let heights[0] = 4m
    let heights[1] = 4m
    let heights[2] = 17m
    let heights[3] = 17m
  end
  if stage = 2
    let heights[0] = 45m
    let peaks[1] = peaks[0] + 7 * ui + 0.3n
    let heights[1] = 64m
    let widths[1] = 400p
    let peaks[2] = peaks[1] + 2.5n
    let heights[2] = 64m
    let widths[2] = 400p
  end
  if stage = 3
    let heights[0] = a_pos
    let heights[1] = a_neg
    let heights[2] = a_pos
    let heights[3] = a_neg
  end
  if stage = 4
    let peaks[1] = peaks[0] + ui
    let peaks[2] = peaks[1] + 2.5n
    let peaks[3] = peaks[2] + ui
    let signs[2] = -1
    let signs[3] = 1
    let heights[0] = 17m
    let heights[1] = a_neg
    let heights[2] = 17m
    let heights[3] = a_pos
  end
  let tend = peaks[count - 1] + 1n
  if stage = 2
    let tend = peaks[count - 1] + 1.5n
  end
  let begins = peaks - widths / 2
  let ends = vector(count) * 0 + tend
  let k = 0
  while k < count - 1
    let ends[k] = begins[k + 1]
    let k = k + 1
  end

  set wave_p = "0 $&vs"
  set wave_n = "0 $&vs"
  let k = 0
  while k < count
    let j = 0
    while j < 9
      let t = begins[k] + j * widths[k] / 8
      let dv = signs[k] * heights[k] * sin(pi * j / 8)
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
  let own_n = vector(count) * 0
  let own_t = vector(count) * 0
  let other_n = vector(count) * 0
  let right = vector(count) * 0
  let crossed = vector(count) * 0
  let lat = vector(count) * 0
  let ok = vector(count) * 0
  let unread_before = unread
  tran 5p $&tend

  * steps of the run, the state at their ends; functions are defined after the run, since a
  * function fails on a vector that did not exist when it was defined
  let last = length(time) - 1
  let t0 = time[0,last - 1]
  let t1 = time[1,last]
  let q0 = v(q)[0,last - 1]
  let q1 = v(q)[1,last]
  define count_of(mask) floor(mean(mask) * length(mask) + 0.5)
  define hits(tx) count_of((t1 ge tx) * (t0 lt tx))
  define level(tx) mean((t1 ge tx) * (t0 lt tx) * (q0 + (q1 - q0) * (tx - t0) / (t1 - t0))) * length(t1)
  define mean_in(x, mask) mean(x * mask) / mean(mask)

  * latch firings: xp falls, xn rises; crossings of the state
  let low_xp = v(x1.xp) lt half
  let high_xn = v(x1.xn) gt half
  let fire_pos = low_xp[1,last] gt low_xp[0,last - 1]
  let fire_neg = high_xn[1,last] gt high_xn[0,last - 1]
  let rise = (q1 ge half) * (q0 lt half)
  let fall = (q1 lt half) * (q0 ge half)
  let slope = (q1 - q0) * (rise + fall) + 1 - rise - fall
  let crossing = t0 + (half - q0) * (t1 - t0) / slope
  let early = count_of((fire_pos + fire_neg) * (t1 lt begins[0]))

  * each pulse owns the time from its start to the next one's: detected if its own latch fired
  * there once, by 450 ps after its peak, the other latch not at all, and the state is right
  * at its end
  let k = 0
  while k < count
    let inside = (t1 ge begins[k]) * (t1 lt ends[k])
    let in_time = inside * (t1 le peaks[k] + deadline)
    if signs[k] > 0
      let own = fire_pos
      let other = fire_neg
      let edge = rise
    else
      let own = fire_neg
      let other = fire_pos
      let edge = fall
    end
    let own_n[k] = count_of(own * inside)
    let own_t[k] = count_of(own * in_time)
    let other_n[k] = count_of(other * inside)
    let after = ends[k] - 20p
    let unread = unread + abs(hits(after) - 1)
    let right[k] = abs(level(after) / vs - (1 + signs[k]) / 2) lt 0.5
    let ok[k] = (own_t[k] gt 0) * (own_n[k] eq 1) * (other_n[k] eq 0) * right[k]
    * latency: the state's first crossing in the pulse's direction from 100 ps before its peak
    let window = edge * (t1 ge peaks[k] - 100p) * inside
    let first = vecmin(crossing * window + 1 - window)
    if first < 1
      let crossed[k] = 1
      let lat[k] = first - peaks[k]
    end
    let k = k + 1
  end

  if stage = 1
    * gain to the decision: the peak of (ofp - ofn) over the pads' differential peak, each taken
    * from its level over the 50 ps before the pulse
    let din = v(inp) - v(inn)
    let dof = v(ofp) - v(ofn)
    let gains = vector(2)
    let k = 0
    while k < 2
      let quiet = (time ge begins[k] - 60p) * (time le begins[k] - 10p)
      let span = (time ge begins[k]) * (time lt ends[k])
      let unread = unread + (mean(quiet) eq 0)
      let in_peak = vecmax(signs[k] * (din - mean_in(din, quiet)) * span)
      let gains[k] = vecmax(signs[k] * (dof - mean_in(dof, quiet)) * span) / in_peak
      let k = k + 1
    end
    let gain = mean(gains)
    let gain_ok = (gain gt 0) * (unread eq unread_before)
    if own_n[0] + other_n[0] + own_n[1] + other_n[1] > 0
      echo "note: a latch fired on the 4 mV pulses of the gain run"
    end

    * each listed node's peak against its level before the pulse, signed, and its time from the
    * pulse's peak at the source: a pair's at its extreme, a single node's where it crosses
    * half its peak
    let k = 2
    while k < 4
      if signs[k] > 0
        set pol = pos
      else
        set pol = neg
      end
      let quiet = (time ge begins[k] - 60p) * (time le begins[k] - 10p)
      let span = (time ge begins[k]) * (time lt ends[k])
      let unread = unread + (mean(quiet) eq 0)
      let odd = 0
      foreach n $pairs
        if odd = 0
          set pa = $n
          let odd = 1
        else
          let odd = 0
          let dd = (v($pa) - v($n) - mean_in(v($pa) - v($n), quiet)) * span
          let top_dev = vecmax(dd)
          let bottom_dev = vecmin(dd)
          let pk = top_dev
          if 0 - bottom_dev > top_dev
            let pk = bottom_dev
          end
          let hit = dd eq pk
          let at = vecmin(time * hit + 1 - hit)
          let pk_mv = 1000 * pk
          let at_ps = 1e12 * (at - peaks[k])
          strstr dot $pa "."
          let from = $dot + 1
          strslice la $pa $&from 40
          strstr dot $n "."
          let from = $dot + 1
          strslice lb $n $&from 40
          echo "node_{$la}_{$lb}_{$pol}_mv = $&pk_mv"
          echo "node_{$la}_{$lb}_{$pol}_ps = $&at_ps"
        end
      end
      foreach n $singles
        let dd = (v($n) - mean_in(v($n), quiet)) * span
        let top_dev = vecmax(dd)
        let bottom_dev = vecmin(dd)
        let pk = top_dev
        if 0 - bottom_dev > top_dev
          let pk = bottom_dev
        end
        let e = dd * (1 - 2 * (pk lt 0))
        let e0 = e[0,last - 1]
        let e1 = e[1,last]
        let up = (e1 ge abs(pk) / 2) * (e0 lt abs(pk) / 2)
        let steep = (e1 - e0) * up + 1 - up
        let at = vecmin((t0 + (abs(pk) / 2 - e0) * (t1 - t0) / steep) * up + 1 - up)
        * a node already past half its peak at the pulse's start: the time of its extreme
        if at ge 1
          let hit = dd eq pk
          let at = vecmin(time * hit + 1 - hit)
        end
        strstr dot $n "."
        let from = $dot + 1
        strslice la $n $&from 40
        let pk_mv = 1000 * pk
        let at_ps = 1e12 * (at - peaks[k])
        echo "node_{$la}_{$pol}_mv = $&pk_mv"
        echo "node_{$la}_{$pol}_ps = $&at_ps"
      end
      let k = k + 1
    end
  end

  if stage = 2
    * wander: (ofp - ofn) 7 UI after the 45 mV pulse's peak against its level before the pulse,
    * over the pulse gain
    let dof = v(ofp) - v(ofn)
    let quiet = (time ge begins[0] - 60p) * (time le begins[0] - 10p)
    let later = (time ge peaks[0] + 7 * ui - 10p) * (time le peaks[0] + 7 * ui + 10p)
    let unread = unread + (mean(quiet) eq 0) + (mean(later) eq 0)
    let drift = mean_in(dof, later) - mean_in(dof, quiet)
  end
  destroy
  setplot const
  let stage_unread = unread - unread_before

  if stage = 1
    if stage_unread > 0
      echo "error: the state or a level was not read at $&stage_unread times in the gain and 17 mV run"
    else
      if gain_ok
        let dac_step = dc_step / gain
        let dac_step_mv = 1000 * dac_step
        echo "pulse_gain = $&gain"
        echo "dac_step_mv = $&dac_step_mv"
        if window_ok
          * each window edge halfway between the last unforced code and the first forced one
          let static_pos_mv = 1000 * dac_step * (code_hi + 0.5 - code)
          let static_neg_mv = 1000 * dac_step * (code - code_lo + 0.5)
          echo "static_pos_mv = $&static_pos_mv"
          echo "static_neg_mv = $&static_neg_mv"
        else
          echo "error: static thresholds not measured, no quiet-line window"
        end
      else
        echo "error: pulse_gain not measured, the 4 mV pulses gave $&gain"
      end
      if early > 0
        echo "note: $&early latch firings before the first pulse of the 17 mV run"
      end
      if crossed[2]
        let latency_pos_ps = 1e12 * lat[2]
        echo "latency_pos_ps = $&latency_pos_ps"
      else
        echo "error: latency_pos_ps not measured, the 17 mV positive pulse did not set the state"
      end
      if crossed[3]
        let latency_neg_ps = 1e12 * lat[3]
        echo "latency_neg_ps = $&latency_neg_ps"
      else
        echo "error: latency_neg_ps not measured, the 17 mV negative pulse did not clear the state"
      end
    end
    let stage = 2
  else
    if stage = 2
      if stage_unread > 0
        echo "error: the state or a level was not read at $&stage_unread times in the wander and wide-pulse run"
      else
        if gain_ok
          let wander_mv = 1000 * drift / gain
          echo "wander_mv = $&wander_mv"
        else
          echo "error: wander_mv not measured, no pulse gain"
        end
        let wide_fires_neg = own_n[1]
        let wide_fires_pos = own_n[2]
        let wide_wrong_fires = other_n[1] + other_n[2]
        echo "wide_fires_pos = $&wide_fires_pos"
        echo "wide_fires_neg = $&wide_fires_neg"
        echo "wide_wrong_fires = $&wide_wrong_fires"
        if early > 0
          echo "note: $&early latch firings before the 45 mV pulse"
        end
      end
      let stage = 3
    else
      * a threshold trial: each polarity's bracket moves on its own pulses
      if stage = 3
        let verdict_pos = ok[0] * ok[2] * (early eq 0)
        let verdict_neg = ok[1] * ok[3] * (early eq 0)
      else
        let verdict_neg = ok[1] * (other_n[0] eq 0) * (own_n[0] le 1) * (early eq 0)
        let verdict_pos = ok[3] * (other_n[2] eq 0) * (own_n[2] le 1) * (early eq 0)
        let opposite_quiet = opposite_quiet + (own_n[0] eq 0) + (own_n[2] eq 0)
      end
      let a_pos_mv = 1000 * a_pos
      let a_neg_mv = 1000 * a_neg
      echo "search $&stage: + $&a_pos_mv mV detected $&verdict_pos, - $&a_neg_mv mV detected $&verdict_neg; pulse by pulse: own firings $&own_n, in time $&own_t, other $&other_n, state right $&right; early firings $&early"
      if verdict_pos
        let hi_pos = a_pos
      else
        let lo_pos = a_pos
      end
      if verdict_neg
        let hi_neg = a_neg
      else
        let lo_neg = a_neg
      end
      let a_pos = (lo_pos + hi_pos) / 2
      let a_neg = (lo_neg + hi_neg) / 2
      let trials = trials + 1
      let search_unread = search_unread + stage_unread
      if ((hi_pos - lo_pos le resolution) and (hi_neg - lo_neg le resolution)) or (trials ge 12)
        let lo_pos_mv = 1000 * lo_pos
        let lo_neg_mv = 1000 * lo_neg
        let hi_pos_mv = 1000 * hi_pos
        let hi_neg_mv = 1000 * hi_neg
        if stage = 3
          set what = "threshold"
        else
          set what = "threshold_ui"
        end
        if search_unread > 0
          echo "error: the state was not read at $&search_unread times in the $what search"
        else
          if hi_pos < top
            echo "{$what}_pos_mv = $&hi_pos_mv"
          else
            echo "error: {$what}_pos_mv not measured, positive pulses missed up to $&lo_pos_mv mV"
          end
          if hi_neg < top
            echo "{$what}_neg_mv = $&hi_neg_mv"
          else
            echo "error: {$what}_neg_mv not measured, negative pulses missed up to $&lo_neg_mv mV"
          end
        end
        if stage = 3
          let threshold_ok[0] = (hi_pos lt top) * (search_unread eq 0)
          let threshold_ok[1] = (hi_neg lt top) * (search_unread eq 0)
          let threshold_pos = hi_pos
          let threshold_neg = hi_neg
        else
          if opposite_quiet > 0
            echo "note: the 17 mV opposite pulse left its latch quiet $&opposite_quiet times"
          end
          if threshold_ok[0] * (hi_pos lt top) * (search_unread eq 0)
            let loss_pos_mv = 1000 * (hi_pos - threshold_pos)
            echo "loss_pos_mv = $&loss_pos_mv"
          else
            echo "error: loss_pos_mv not measured"
          end
          if threshold_ok[1] * (hi_neg lt top) * (search_unread eq 0)
            let loss_neg_mv = 1000 * (hi_neg - threshold_neg)
            echo "loss_neg_mv = $&loss_neg_mv"
          else
            echo "error: loss_neg_mv not measured"
          end
        end
        let lo_pos = 0
        let hi_pos = top
        let lo_neg = 0
        let hi_neg = top
        let a_pos = top / 2
        let a_neg = top / 2
        let trials = 0
        let search_unread = 0
        let stage = stage + 1
      end
    end
  end
end
.endc
.end
