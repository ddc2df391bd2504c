driver and termination legs: ron and rtt against code at 2/3 vdd, operating points
.include $ROOT/spice/drv.sp
.include $ROOT/spice/term.sp

.param ron_code=32 rtt_code=32 vpad={2*vdd/3}
Vdd vdd 0 {vdd}

* code bits, static levels from the logic; the termination's are active low
Vpd0 pd0 0 {vdd*(ron_code-2*floor(ron_code/2))}
Vpd1 pd1 0 {vdd*(floor(ron_code/2)-2*floor(ron_code/4))}
Vpd2 pd2 0 {vdd*(floor(ron_code/4)-2*floor(ron_code/8))}
Vpd3 pd3 0 {vdd*(floor(ron_code/8)-2*floor(ron_code/16))}
Vpd4 pd4 0 {vdd*(floor(ron_code/16)-2*floor(ron_code/32))}
Vpd5 pd5 0 {vdd*floor(ron_code/32)}
Vpu0 pu0 0 {vdd*(1-(rtt_code-2*floor(rtt_code/2)))}
Vpu1 pu1 0 {vdd*(1-(floor(rtt_code/2)-2*floor(rtt_code/4)))}
Vpu2 pu2 0 {vdd*(1-(floor(rtt_code/4)-2*floor(rtt_code/8)))}
Vpu3 pu3 0 {vdd*(1-(floor(rtt_code/8)-2*floor(rtt_code/16)))}
Vpu4 pu4 0 {vdd*(1-(floor(rtt_code/16)-2*floor(rtt_code/32)))}
Vpu5 pu5 0 {vdd*(1-floor(rtt_code/32))}

* driver: gp high, padp held low, padn off at vdd
Xdrv padp padn vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 vdd 0 drv
Vpadp padp 0 {vpad}
Vpadn padn 0 {vdd}

* termination on, pad held
Xterm padt pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
Vpadt padt 0 {vpad}

.control
set num_threads=1
let ron = vector(64)
let rtt = vector(64)
let ron_at = vector(3)
let rtt_at = vector(3)
let code = 0
let bit = 0
let level = 0
let supply = 0
let vhold = 0
let step = 0
let point = 0
let ron_code = 0
let rtt_code = 0
let ron_ohm = 0
let rtt_ohm = 0
let ron_low = 0
let ron_high = 0
let rtt_low = 0
let rtt_high = 0
let ron_step_max = 0
let ron_step_min = 100
let rtt_step_max = 0
let rtt_step_min = 100
let ron_lin = 0
let rtt_lin = 0
let ron_06 = 0
let ron_08 = 0
let ron_10 = 0
let rtt_06 = 0
let rtt_08 = 0
let rtt_10 = 0
let bad = 0

* default codes: supply and hold level
destroy all
op
strcmp missed $curplot const
if $missed eq 0
  echo "error: no operating point at the default codes"
  quit 1
end
let supply = v(vdd)
let vhold = v(padp)

* sweep both codes together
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
  let ron[code] = v(padp)/(-i(vpadp))
  let rtt[code] = (v(vdd)-v(padt))/i(vpadt)
  if ron[code] <= 0 | rtt[code] <= 0
    echo "error: no current at code $&code"
    quit 1
  end
  let code = code + 1
end

* nearest 50 ohm
let code = 1
while code < 64
  if abs(ron[code]-50) < abs(ron[ron_code]-50)
    let ron_code = code
  end
  if abs(rtt[code]-50) < abs(rtt[rtt_code]-50)
    let rtt_code = code
  end
  let code = code + 1
end

* step per code, falling resistance
let code = 0
while code < 63
  let step = 100*(ron[code]-ron[code+1])/ron[code]
  if step gt ron_step_max
    let ron_step_max = step
  end
  if step lt ron_step_min
    let ron_step_min = step
  end
  let step = 100*(rtt[code]-rtt[code+1])/rtt[code]
  if step gt rtt_step_max
    let rtt_step_max = step
  end
  if step lt rtt_step_min
    let rtt_step_min = step
  end
  let code = code + 1
end

* a code at either end of its range is no calibration
let ron_low = ron[63]
let ron_high = ron[0]
let rtt_low = rtt[63]
let rtt_high = rtt[0]
if ron_code = 0 | ron_code = 63
  echo "error: ron code at the end of its range, $&ron_low to $&ron_high ohm"
  let bad = 1
end
if rtt_code = 0 | rtt_code = 63
  echo "error: rtt code at the end of its range, $&rtt_low to $&rtt_high ohm"
  let bad = 1
end
if bad
  quit 1
end
let ron_ohm = ron[ron_code]
let rtt_ohm = rtt[rtt_code]

* pad swing at the codes found
let bit = 0
while bit < 6
  let level = supply*(floor(ron_code/2^bit)-2*floor(ron_code/2^(bit+1)))
  alter vpd$&bit = $&level
  let level = supply*(1-floor(rtt_code/2^bit)+2*floor(rtt_code/2^(bit+1)))
  alter vpu$&bit = $&level
  let bit = bit + 1
end
foreach hold 0.6 0.8 1.0
  alter vpadp = $hold
  alter vpadt = $hold
  destroy all
  op
  strcmp missed $curplot const
  if $missed eq 0
    echo "error: no operating point at $hold V"
    quit 1
  end
  let ron_at[point] = v(padp)/(-i(vpadp))
  let rtt_at[point] = (v(vdd)-v(padt))/i(vpadt)
  let point = point + 1
end
let ron_06 = ron_at[0]
let ron_08 = ron_at[1]
let ron_10 = ron_at[2]
let rtt_06 = rtt_at[0]
let rtt_08 = rtt_at[1]
let rtt_10 = rtt_at[2]
let ron_lin = 100*(vecmax(ron_at)-vecmin(ron_at))/ron_08
let rtt_lin = 100*(vecmax(rtt_at)-vecmin(rtt_at))/rtt_08

echo "vpad_v = $&vhold"
echo "ron_code = $&ron_code"
echo "ron_ohm = $&ron_ohm"
echo "rtt_code = $&rtt_code"
echo "rtt_ohm = $&rtt_ohm"
echo "ron_min_ohm = $&ron_low"
echo "ron_max_ohm = $&ron_high"
echo "rtt_min_ohm = $&rtt_low"
echo "rtt_max_ohm = $&rtt_high"
echo "ron_step_max_pct = $&ron_step_max"
echo "ron_step_min_pct = $&ron_step_min"
echo "rtt_step_max_pct = $&rtt_step_max"
echo "rtt_step_min_pct = $&rtt_step_min"
echo "ron_06_ohm = $&ron_06"
echo "ron_08_ohm = $&ron_08"
echo "ron_10_ohm = $&ron_10"
echo "ron_lin_pct = $&ron_lin"
echo "rtt_06_ohm = $&rtt_06"
echo "rtt_08_ohm = $&rtt_08"
echo "rtt_10_ohm = $&rtt_10"
echo "rtt_lin_pct = $&rtt_lin"
.endc
.end
