receiver trim drift: the code trained at 25 C against the quiet-line window at 100 C, same silicon and supply
.include $ROOT/spice/rx_fe.sp
.include $ROOT/spice/rx_dac.sp

vdd vdd 0 {vdd}

* quiet line: 50 ohm source at the idle level, 50 ohm termination and 200 fF per pad
vsp sp 0 {vdd}
vsn sn 0 {vdd}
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

* both latches armed at the start
.ic v(x1.xp)={vdd} v(x1.fp)=0 v(x1.p2)={vdd} v(x1.pd)=0 v(x1.p4)={vdd} v(x1.p5)=0 v(x1.rpb)={vdd}
.ic v(x1.xn)=0 v(x1.fn)={vdd} v(x1.n2)=0 v(x1.nd)={vdd} v(x1.n4)=0 v(x1.n5)={vdd} v(x1.rn)=0

.option noopiter
.control
set num_threads=1
let temps = vector(2)
let temps[0] = 25
let temps[1] = 100
let lows = vector(2)
let highs = vector(2)
let bad = 0
let pass = 0
while pass < 2
  let tc = temps[pass]
  option temp=$&tc
  op
  let vs = v(vdd)
  set keep = "$&vs"
  setplot const
  let vs = $keep

  let side = 0
  let found = vector(2)
  let probes = 0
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

  let lows[pass] = code_lo
  let highs[pass] = code_hi
  let pass = pass + 1
end

* the retrained code: the logic's middle of the 100 C window (rounded down), probed at 100 C from
* both forced states; it holds when neither probe moves q
let hot = floor((lows[1] + highs[1]) / 2)
let kept = 0
let side = 0
while side < 2
  if side = 0
    let pre = 127
  else
    let pre = 0
  end
  let bit = 0
  foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let b0 = vs * (floor(64 / 2^bit) - 2 * floor(64 / 2^(bit + 1)))
    let b1 = vs * (floor(pre / 2^bit) - 2 * floor(pre / 2^(bit + 1)))
    let b2 = vs * (floor(hot / 2^bit) - 2 * floor(hot / 2^(bit + 1)))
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
  let still = ((side eq 0) and (qmin gt (vs / 2))) or ((side eq 1) and (qmax lt (vs / 2)))
  let bad = bad + 1 - ready
  let kept = kept + still
  let side = side + 1
end
let retrained_held = kept eq 2

let code = floor((lows[0] + highs[0]) / 2 + 0.5)
let lo_cold = lows[0]
let hi_cold = highs[0]
let lo_hot = lows[1]
let hi_hot = highs[1]
let held = (code ge lo_hot) and (code le hi_hot)
let margin_low = code - lo_hot
let margin_high = hi_hot - code
let centre_shift = (lows[1] + highs[1] - lows[0] - highs[0]) / 2
if bad > 0
  echo "error: the end codes did not set the state in $&bad probes"
else
  echo "code_25c = $&code"
  echo "window_25c_lo = $&lo_cold"
  echo "window_25c_hi = $&hi_cold"
  echo "window_100c_lo = $&lo_hot"
  echo "window_100c_hi = $&hi_hot"
  echo "held = $&held"
  echo "margin_low_codes = $&margin_low"
  echo "margin_high_codes = $&margin_high"
  echo "centre_shift_codes = $&centre_shift"
  echo "retrained_code_100c = $&hot"
  echo "retrained_held = $&retrained_held"
end
.endc
.end
