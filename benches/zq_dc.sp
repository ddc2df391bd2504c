zq: replica node against the comparator's reference at every code, operating points
.include $ROOT/spice/drv.sp
.include $ROOT/spice/term.sp
.include $ROOT/spice/pad.sp
.include $ROOT/spice/zq_rep.sp
.include $ROOT/spice/zq_cmp.sp

* phase 0 steps the pull-up code against rzq; phase 1 holds the pull-up at pucode and steps
* the pull-down
.param phase=0 pucode=32 rzq=240
.csparam phase={phase}

vdd vdd 0 {vdd}
* code lines through 1 kohm, a small cell's output; the comparator held precharged
vpu0 ph0 0 {vdd*phase*(pucode-2*floor(pucode/2))}
vpu1 ph1 0 {vdd*phase*(floor(pucode/2)-2*floor(pucode/4))}
vpu2 ph2 0 {vdd*phase*(floor(pucode/4)-2*floor(pucode/8))}
vpu3 ph3 0 {vdd*phase*(floor(pucode/8)-2*floor(pucode/16))}
vpu4 ph4 0 {vdd*phase*(floor(pucode/16)-2*floor(pucode/32))}
vpu5 ph5 0 {vdd*phase*floor(pucode/32)}
rpu0 ph0 pu0 1k
rpu1 ph1 pu1 1k
rpu2 ph2 pu2 1k
rpu3 ph3 pu3 1k
rpu4 ph4 pu4 1k
rpu5 ph5 pu5 1k
vpd0 pe0 0 0
vpd1 pe1 0 0
vpd2 pe2 0 0
vpd3 pe3 0 0
vpd4 pe4 0 0
vpd5 pe5 0 0
rpd0 pe0 pd0 1k
rpd1 pe1 pd1 1k
rpd2 pe2 pd2 1k
rpd3 pe3 pd3 1k
rpd4 pe4 pd4 1k
rpd5 pe5 pd5 1k
vphase pp 0 {vdd*phase}
rph pp phl 1k
ven ve 0 {vdd}
ren ve en 1k
vck ck 0 {vdd}
rck ck clk 1k
vsw sw 0 0
rsw sw swap 1k

* replica and comparator
xrep rep zq mid pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 phl en vdd 0 zq_rep
xcmp out ref rep swap clk vdd 0 zq_cmp
* zq pin: pad, board trace and the off-chip resistor
xpad zq vdd 0 pad
cboard zq 0 1p
rzq zq 0 {rzq}
* next stage: the logic's input
cload out 0 3f

* the first newton run never converges here and gmin stepping always does: start with it
.options noopiter

.control
set num_threads=1
let code = 0
let bit = 0
let level = 0
let delta = 0
let supply = 0
op
let supply = v(vdd)
while code < 64
  let bit = 0
  while bit < 6
    let level = supply*(floor(code/2^bit)-2*floor(code/2^(bit+1)))
    if phase = 0
      alter vpu$&bit = $&level
    else
      alter vpd$&bit = $&level
    end
    let bit = bit + 1
  end
  destroy all
  op
  strcmp missed $curplot const
  if $missed eq 0
    echo "error: no operating point at code $&code"
    quit 1
  end
  let delta = 1000*(v(rep)-v(ref))
  echo "code $&code dv_mv $&delta"
  let code = code + 1
end
echo "vdd_v = $&supply"
.endc
.end
