receiver offset before and after the logic's trim search, one mismatch sample
.include $ROOT/spice/rx_fe.sp
.include $ROOT/spice/rx_dac.sp
.include $ROOT/spice/pad.sp
.include $ROOT/spice/term.sp

vdd vdd 0 {vdd}

* quiet line at module 8: the flex's far-end rppd (50 ohm) on each leg, pad and termination at
* the pins; the far-end sources carry the test steps built in the control section
vsp srcp 0 pwl(0 {vdd})
vsn srcn 0 pwl(0 {vdd})
XRsp srcp inp 0 rppd w=20u l=3.58u b=0 m=1
XRsn srcn inn 0 rppd w=20u l=3.58u b=0 m=1
xpadp inp vdd 0 pad
xpadn inn vdd 0 pad
* termination at the middle code 32 (active low), about 50 ohm at tt; the code calibrated at ss
* or ff moves the pins' 25 ohm by a few percent, which a static offset does not see
xtermp inp vdd vdd vdd vdd vdd 0 0 vdd 0 term
xtermn inn vdd vdd vdd vdd vdd 0 0 vdd 0 term

* code lines from the logic through 1 kohm, 20 ps edges
vc0 c0s 0 pwl(0 0)
vc1 c1s 0 pwl(0 0)
vc2 c2s 0 pwl(0 0)
vc3 c3s 0 pwl(0 0)
vc4 c4s 0 pwl(0 0)
vc5 c5s 0 pwl(0 0)
vc6 c6s 0 pwl(0 {vdd})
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
* next stage: the logic's synchroniser flop and wire
cq q 0 5f
cqb qb 0 5f

* Both latches armed and the state low, held while each transient finds its operating point.
* A sample whose offset passes the threshold at the starting code has no DC solution with the
* re-arm loops free (the forced latch fires every 0.6 ns), and a free operating point then
* hangs; so no bare op is run.
.ic v(x1.xp)={vdd} v(x1.fp)=0 v(x1.p2)={vdd} v(x1.pd)=0 v(x1.p4)={vdd} v(x1.p5)=0 v(x1.rpb)={vdd}
.ic v(x1.xn)=0 v(x1.fn)={vdd} v(x1.n2)=0 v(x1.nd)={vdd} v(x1.n4)=0 v(x1.n5)={vdd} v(x1.rn)=0
.ic v(x1.sp)=0 v(x1.snb)={vdd} v(q)=0 v(qb)={vdd}

.control
set num_threads=1
* with the .ic nodes held the plain newton start never converged (tt, 20 samples): straight to
* gmin stepping, which moved two samples' figures by at most 3e-5 mV; set here, where
* model/link.py's copy of the circuit does not take it
option noopiter
let vs = @vdd[dc]
let probes = 0
let bad = 0

* trim, the logic's search on a quiet line with no strobe: from each end of the range, the
* first code whose held state is no longer forced. Each probe starts at code 64, holds the
* opposite end for 0.8 ns to set the state, then the probed code for 2.2 ns. The bench finds
* the same two codes from the middle outward: from a guess, steps of 1, 2, 4 ... until the
* answer changes, then halving; the low edge is guessed at 62, the high one 3 codes above it.
let side = 0
let found = vector(2)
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
    tran 50p 3.2n
    let qpre = -10
    let qmin = -10
    let qmax = -10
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
    let ready = ((side eq 0) and (qpre gt (0.8 * vs))) or ((side eq 1) and (qpre lt (0.2 * vs)) and (qpre gt -5))
    let moved = ((side eq 0) and (qmin lt (vs / 2)) and (qmin gt -5)) or ((side eq 1) and (qmax gt (vs / 2)))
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
* the middle, rounded down as rtl/offset_train.sv does
let trained = floor((code_lo + code_hi) / 2)

* input offset at a fixed code: from the op at that code, a positive then a negative 40 mV pulse
* (net area zero, so the coupling caps keep no charge) leave the state low, and a step of the
* pins by +x at 2.4 ns must set it; the mirror image finds -x. Each x is a binary search to
* 0.125 mV. The offset is the centre of that dead band, positive when the receiver acts as if
* inp were above inn. It is measured at the trained code and at its neighbour toward 64 (away
* from 64 if that one is forced), which gives this sample's own dac step.
let other = trained + 1
if trained ge 64
  let other = trained - 1
end
if (other gt code_hi) or (other lt code_lo)
  let other = 2 * trained - other
end
let codes = vector(2)
let codes[0] = trained
let codes[1] = other
let edge = vector(4)
let lo_hi = vector(4)
let ratio = 0
let job = 0
while job < 4
  let c = codes[floor(job / 2)]
  let sign = 1 - 2 * (job - 2 * floor(job / 2))
  let bit = 0
  foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let lev = vs * (floor(c / 2^bit) - 2 * floor(c / 2^(bit + 1)))
    alter @{$src}[pwl] = [ 0 $&lev 1n $&lev ]
    let bit = bit + 1
  end
  * x at each far-end source, a whole number of 0.125 mV steps from 0 to 32 mV; the pins see
  * about x differentially. The bisection of that range lands on the same two neighbours when
  * probed from a guess outward: leaps of 0.5, 1, 2 mV ... until the answer changes, then
  * halving. The guesses: 3 and 2 mV at the trained code; at the other, the same edge moved
  * by one dac step of 1.75 mV (tt) in leaps from 0.25 mV.
  let lo = 0
  let hi = 256
  let guess = 24 - 8 * job
  let leap = 4
  if job ge 2
    let guess = floor(lo_hi[job - 2] + 1 - (other - trained) * (5 - 2 * job) * 14)
    let leap = 2
  end
  let leaping = 1
  let first = 1
  if (guess le lo) or (guess ge hi)
    let leaping = 0
  end
  let flipped = 0
  let ratio_lo = 0
  let ratio_hi = 0
  let x_lo = 0
  let x_hi = 32m
  while hi - lo > 1
    let k = floor((lo + hi) / 2)
    if leaping
      let k = guess
    end
    * x as the bisection computes it, halving down the path to k
    let na = 0
    let nb = 256
    let xa = 0
    let xb = 32m
    let x = (xa + xb) / 2
    while floor((na + nb) / 2) ne k
      if k lt floor((na + nb) / 2)
        let nb = floor((na + nb) / 2)
        let xb = x
      else
        let na = floor((na + nb) / 2)
        let xa = x
      end
      let x = (xa + xb) / 2
    end
    let pre = sign * 40m
    let hp = vs - pre
    let hm = vs + pre
    let stepp = vs + sign * x
    let stepm = vs - sign * x
    let pp = vs + pre
    let pm = vs - pre
    alter @vsp[pwl] = [ 0 $&vs 0.2n $&vs 0.3n $&pp 0.5n $&pp 0.6n $&vs 1.0n $&vs 1.1n $&hp 1.3n $&hp 1.4n $&vs 2.4n $&vs 2.5n $&stepp 3.6n $&stepp ]
    alter @vsn[pwl] = [ 0 $&vs 0.2n $&vs 0.3n $&pm 0.5n $&pm 0.6n $&vs 1.0n $&vs 1.1n $&hm 1.3n $&hm 1.4n $&vs 2.4n $&vs 2.5n $&stepm 3.6n $&stepm ]
    tran 50p 3.6n
    let qpre = -10
    let qmin = -10
    let qmax = -10
    let dpin = 0
    meas tran qpre find v(q) at=2.38n
    meas tran qmin min v(q) from=2.4n to=3.6n
    meas tran qmax max v(q) from=2.4n to=3.6n
    let pins = v(inp) - v(inn)
    meas tran dpin find pins at=3.5n
    set keep0 = "$&qpre"
    set keep1 = "$&qmin"
    set keep2 = "$&qmax"
    set keep3 = "$&dpin"
    destroy
    setplot const
    let qpre = $keep0
    let qmin = $keep1
    let qmax = $keep2
    let ratio = $keep3 / (2 * sign * x)
    let ready = ((sign gt 0) and (qpre lt (0.2 * vs)) and (qpre gt -5)) or ((sign lt 0) and (qpre gt (0.8 * vs)))
    let moved = ((sign gt 0) and (qmax gt (vs / 2))) or ((sign lt 0) and (qmin lt (vs / 2)) and (qmin gt -5))
    let bad = bad + 1 - ready
    let probes = probes + 1
    if moved
      let hi = k
      let x_hi = x
      let ratio_hi = ratio
      let flipped = 1
    else
      let lo = k
      let x_lo = x
      let ratio_lo = ratio
    end
    * leaps: down if it moved, else up, until the answer changes
    if leaping
      if first
        let was = moved
        let ahead = 1 - 2 * moved
        let first = 0
      end
      if moved ne was
        let leaping = 0
      end
      let guess = k + ahead * leap
      let leap = 2 * leap
      if (guess le lo) or (guess ge hi)
        let leaping = 0
      end
    end
  end
  if flipped = 0
    echo "error: code $&c: no step up to 32 mV at the source moved the state"
    let bad = bad + 1
  end
  * the pins' ratio as the bisection last saw it: at the odd one of the two neighbours
  let ratio = ratio_hi
  if lo - 2 * floor(lo / 2) = 1
    let ratio = ratio_lo
  end
  let lo_hi[job] = lo
  let lo = x_lo
  let hi = x_hi
  let edge[job] = ratio * (lo + hi)
  let job = job + 1
end

* the pins' swing is 2x times ratio for a step of x on each leg
let up_mv = 1000 * edge[0]
let down_mv = 1000 * edge[1]
let residual_mv = (down_mv - up_mv) / 2
let threshold_mv = (down_mv + up_mv) / 2
let other_mv = 500 * (edge[3] - edge[2])
let step_mv = (other_mv - residual_mv) / (other - trained)
* before trim: the dac's shift taken out with that step; its zero lies between codes 63 and 64
let raw_mv = residual_mv - (trained - 63.5) * step_mv

if bad > 0
  echo "error: $&bad probes did not start from the state they set"
else
  echo "code_lo = $&code_lo"
  echo "code_hi = $&code_hi"
  echo "code = $&trained"
  echo "up_mv = $&up_mv"
  echo "down_mv = $&down_mv"
  echo "threshold_mv = $&threshold_mv"
  echo "residual_mv = $&residual_mv"
  echo "raw_mv = $&raw_mv"
  echo "dac_step_mv = $&step_mv"
  echo "pin_ratio = $&ratio"
  echo "probes = $&probes"
end
.endc
.end
