zq: driver and termination on transistors at the codes the logic found, at 2/3 vdd, 0.6, 0.8 and 1.0 V
.include $ROOT/spice/drv.sp
.include $ROOT/spice/term.sp

.param drv_pd=32 term_pu=32
Vdd vdd 0 {vdd}

* code bits, static levels from the logic; the termination's are active low
Vpd0 pd0 0 {vdd*(drv_pd-2*floor(drv_pd/2))}
Vpd1 pd1 0 {vdd*(floor(drv_pd/2)-2*floor(drv_pd/4))}
Vpd2 pd2 0 {vdd*(floor(drv_pd/4)-2*floor(drv_pd/8))}
Vpd3 pd3 0 {vdd*(floor(drv_pd/8)-2*floor(drv_pd/16))}
Vpd4 pd4 0 {vdd*(floor(drv_pd/16)-2*floor(drv_pd/32))}
Vpd5 pd5 0 {vdd*floor(drv_pd/32)}
Vpu0 pu0 0 {vdd*(1-(term_pu-2*floor(term_pu/2)))}
Vpu1 pu1 0 {vdd*(1-(floor(term_pu/2)-2*floor(term_pu/4)))}
Vpu2 pu2 0 {vdd*(1-(floor(term_pu/4)-2*floor(term_pu/8)))}
Vpu3 pu3 0 {vdd*(1-(floor(term_pu/8)-2*floor(term_pu/16)))}
Vpu4 pu4 0 {vdd*(1-(floor(term_pu/16)-2*floor(term_pu/32)))}
Vpu5 pu5 0 {vdd*(1-floor(term_pu/32))}

* driver: gp high, padp held, padn off at vdd
Xdrv padp padn vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 vdd 0 drv
Vpadp padp 0 {2*vdd/3}
Vpadn padn 0 {vdd}
* termination on, pad held
Xterm padt pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
Vpadt padt 0 {2*vdd/3}

.control
set num_threads=1
let ron = 0
let rtt = 0
let hold = 0
let level = 0
op
strcmp missed $curplot const
if $missed eq 0
  echo "error: no operating point at 2/3 vdd"
  quit 1
end
let ron = v(padp)/(-i(vpadp))
let rtt = (v(vdd)-v(padt))/i(vpadt)
let hold = v(padp)
echo "pad_v = $&hold"
echo "ron_ohm = $&ron"
echo "rtt_ohm = $&rtt"
foreach tag 06 08 10
  let level = $tag/10
  alter vpadp = $&level
  alter vpadt = $&level
  destroy all
  op
  strcmp missed $curplot const
  if $missed eq 0
    echo "error: no operating point at $&level V"
    quit 1
  end
  let ron = v(padp)/(-i(vpadp))
  let rtt = (v(vdd)-v(padt))/i(vpadt)
  echo "ron_at_$tag = $&ron"
  echo "rtt_at_$tag = $&rtt"
end
.endc
.end
