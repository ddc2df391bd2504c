receiver on module 1's pulse train: one firing per edge, at the trained code
.include $ROOT/spice/rx_fe.sp
.include $ROOT/spice/rx_dac.sp

vdd vdd 0 {vdd}

* module pads: 50 ohm source, 50 ohm termination and 200 fF per pad; the sources carry the
* pulse train built in the control section, so a source swing of a gives a at the pads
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


* pulses as the design review gives module 1's at ff: 64 mV peak, 60 ps edges,
* 166 ps at half height, then a tail above 2 mV for about 100 ps; 17 edges one UI apart,
* alternating, the first positive (the strobe's 1010)
let bit = 0
foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
  let lev = vs * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter @{$src}[pwl] = [ 0 $&lev 1n $&lev ]
  let bit = bit + 1
end
let ui = 625p
let start = 3n
let count = 17
let shape_t = vector(8)
let shape_v = vector(8)
let shape_t[0] = 0
let shape_v[0] = 0
let shape_t[1] = 60p
let shape_v[1] = 1
let shape_t[2] = 166p
let shape_v[2] = 1
let shape_t[3] = 226p
let shape_v[3] = 0.125
let shape_t[4] = 260p
let shape_v[4] = 0.07
let shape_t[5] = 300p
let shape_v[5] = 0.045
let shape_t[6] = 330p
let shape_v[6] = 0.03
let shape_t[7] = 400p
let shape_v[7] = 0
let a = 64m
set wave_p = "0 $&vs"
set wave_n = "0 $&vs"
let k = 0
while k < count
  let sign = 1 - 2 * (k - 2 * floor(k / 2))
  let j = 0
  while j < 8
    let t = start + k * ui + shape_t[j]
    let dv = sign * a * shape_v[j]
    let vp = vs + dv
    let vn = vs - dv
    set wave_p = "$wave_p $&t $&vp"
    set wave_n = "$wave_n $&t $&vn"
    let j = j + 1
  end
  let k = k + 1
end
let tend = start + count * ui + 1n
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
let expected_pos = floor((count + 1) / 2)
let expected_neg = floor(count / 2)
let surplus = abs(firings_pos - expected_pos) + abs(firings_neg - expected_neg)
echo "code = $&code"
echo "edges = $&count"
echo "firings_pos = $&firings_pos"
echo "firings_neg = $&firings_neg"
echo "wrong_firings = $&surplus"
.endc
.end
