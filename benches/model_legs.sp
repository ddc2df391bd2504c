model legs: driver and termination resistance at every code, and the bus's rppd termination, at 2/3 vdd
.include $ROOT/spice/drv.sp
.include $ROOT/spice/term.sp

.param code=0 vpad={2*vdd/3}
Vdd vdd 0 {vdd}

* code bits, static levels; the termination's are active low
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0
Vpd5 pd5 0 0
Vpu0 pu0 0 {vdd}
Vpu1 pu1 0 {vdd}
Vpu2 pu2 0 {vdd}
Vpu3 pu3 0 {vdd}
Vpu4 pu4 0 {vdd}
Vpu5 pu5 0 {vdd}

* driver: gp high, padp held low, padn off at vdd
Xdrv padp padn vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 vdd 0 drv
Vpadp padp 0 {vpad}
Vpadn padn 0 {vdd}

* termination on, pad held
Xterm padt pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
Vpadt padt 0 {vpad}

* the bus's far-end and flex terminations: kit rppd, 20 x 3.58 um
XRfar vdd padf 0 rppd w=20u l=3.58u b=0 m=1
Vpadf padf 0 {vpad}

.control
set num_threads=1
let code = 0
let bit = 0
let level = 0
let supply = 0
let ohm = 0
destroy all
op
strcmp missed $curplot const
if $missed eq 0
  echo "error: no operating point"
  quit 1
end
let supply = v(vdd)
let ohm = (v(vdd) - v(padf)) / i(vpadf)
echo "far_ohm = $&ohm"
while code < 64
  let bit = 0
  while bit < 6
    let level = supply*(floor(code/2^bit)-2*floor(code/2^(bit+1)))
    alter vpd$&bit = $&level
    let level = supply - level
    alter vpu$&bit = $&level
    let bit = bit + 1
  end
  destroy all
  op
  strcmp missed $curplot const
  if $missed eq 0
    echo "error: no operating point at code $&code"
    quit 1
  end
  let ohm = v(padp)/(-i(vpadp))
  echo "ron_ohm_$&code = $&ohm"
  let ohm = (v(vdd)-v(padt))/i(vpadt)
  echo "rtt_ohm_$&code = $&ohm"
  let code = code + 1
end
.endc
.end
