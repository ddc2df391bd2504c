threshold dac: input-referred step and range over all 128 codes
.include $ROOT/spice/rx_fe.sp
.include $ROOT/spice/rx_dac.sp

vdd vdd 0 {vdd}
vfe vfe 0 {vdd}

* quiet line: module pads terminated to vdd, 200 fF each
rtp inp vfe 50
rtn inn vfe 50
cpp inp 0 200f
cpn inn 0 200f

* code and gain bit through 1 kohm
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

* receiver with its dac, code 64
x1 q qb inp inn cal ofp ofn vfe 0 rx_fe
x2 ofp ofn c0 c1 c2 c3 c4 c5 c6 vfe 0 rx_dac
cq q 0 5f
cqb qb 0 5f

* a second dac on the same code, its outputs held where the loads balance
vhp hp 0 0.6
vhn hn 0 0.6
x3 hp hn c0 c1 c2 c3 c4 c5 c6 vdd 0 rx_dac

.option noopiter
.control
set num_threads=1

* at the trained code the input cancels the dac current with the loads balanced, so the
* shift is (current sunk from ofp - current sunk from ofn) / gm of one input device,
* with the load voltages and gm taken at code 64 on a quiet line; the receiver and its own dac
* are then switched off so that each of the 128 operating points converges directly
op
let vp = v(ofp)
let vn = v(ofn)
let gm = @n.x1.xn1.nsg13_lv_nmos[gm]
let vs = v(vdd)
set keep0 = "$&gm"
set keep1 = "$&vs"
alter vhp dc = $&vp
alter vhn dc = $&vn
alter vfe dc = 0
setplot const
let gm = $keep0
let vs = $keep1
let shift = vector(128)
let code = 0
while code < 128
  let rest = code
  let lev = 0
  foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let lev = vs * (rest - 2 * floor(rest / 2))
    alter $src dc = $&lev
    let rest = floor(rest / 2)
  end
  op
  let sunk = i(vhp) - i(vhn)
  set keep0 = "$&sunk"
  destroy
  setplot const
  let shift[code] = $keep0 / gm
  let code = code + 1
end

let mid = shift[64]
let step = 0
let stepmin = 1
let code = 0
while code < 127
  let d = shift[code + 1] - shift[code]
  if abs(d) > step
    let step = abs(d)
  end
  if d < stepmin
    let stepmin = d
  end
  let code = code + 1
end
let step_mv = 1000 * step
let step_min_mv = 1000 * stepmin
let range_pos_mv = 1000 * (shift[127] - mid)
let range_neg_mv = 1000 * (shift[0] - mid)
let gm_ms = 1000 * gm
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "gm_ms = $&gm_ms"
.endc
.end
