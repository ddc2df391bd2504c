driver edge: inverter pre-driver into drv, near-end term, 50 ohm line, 1.6 Gb/s
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/drv.sp
.include $ROOT/spice/term.sp

.param vpad={2*vdd/3}
Vdd vdd 0 {vdd}
Vdrv vdrv 0 0

* codes, set by the search below
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0
Vpd5 pd5 0 0
* the termination's leg gates are active low: every leg off until the search sets the code
Vpu0 pu0 0 {vdd}
Vpu1 pu1 0 {vdd}
Vpu2 pu2 0 {vdd}
Vpu3 pu3 0 {vdd}
Vpu4 pu4 0 {vdd}
Vpu5 pu5 0 {vdd}

* calibration copies, pads held at 2/3 vdd
Xdrvc padc padcn vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 vdd 0 drv
Vpadc padc 0 {vpad}
Vpadcn padcn 0 {vdd}
Xtermc padtc pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
Vpadtc padtc 0 {vpad}

* pattern 1111 0000 1010 0111 on padp, 625 ps a bit, 50 ps edges
Vgp gp0 0 pwl(0 0 2475p 0 2525p {vdd} 4975p {vdd} 5025p 0 5600p 0 5650p {vdd} 6225p {vdd} 6275p 0
+ 6850p 0 6900p {vdd} 8100p {vdd} 8150p 0)
Vgn gn0 0 pwl(0 {vdd} 2475p {vdd} 2525p 0 4975p 0 5025p {vdd} 5600p {vdd} 5650p 0 6225p 0
+ 6275p {vdd} 6850p {vdd} 6900p 0 8100p 0 8150p {vdd})
Rgp gp0 gp1 100
Rgn gn0 gn1 100

* pre-driver stand-in, 1 ohm gate current sense
Xp1 gp2 gp1 vdd 0 sg13g2_inv_2
Xp2 gpi gp2 vdd 0 sg13g2_inv_8
Xn1 gn2 gn1 vdd 0 sg13g2_inv_2
Xn2 gni gn2 vdd 0 sg13g2_inv_8
Rsgp gpi gp 1
Rsgn gni gn 1

Xdrv padp padn gp gn pd0 pd1 pd2 pd3 pd4 pd5 vdd vdrv drv

* near end: pad, termination, line to a 50 ohm far end
Cpadp padp 0 200f
Cpadn padn 0 200f
Xtermp padp pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
Xtermn padn pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
Tp padp 0 farp 0 z0=50 td=1n
Tn padn 0 farn 0 z0=50 td=1n
Rfarp farp vdd 50
Rfarn farn vdd 50

* starting point for the operating points
.nodeset v(padp)={vdd} v(farp)={vdd} v(padn)={2*vdd/3} v(farn)={2*vdd/3}

.control
set num_threads=1
let code = 0
let bit = 0
let level = 0
let supply = 0
let weight = 32
let ron_code = 0
let rtt_code = 0
let ron_try = 0
let rtt_try = 0
let ron_here = 0
let rtt_here = 0
let v_hi = -1
let v_lo = -1
let fall_ps = -1
let rise_ps = -1
let i_lo = -1
let q_gp = -1
let v20 = 0
let v80 = 0
let edge_ps = 0
let swing_v = 0
let ipd_ma = 0
let cgp_ff = 0

* binary search from the top bit, then the nearer of the two codes around 50 ohm
destroy all
op
strcmp missed $curplot const
if $missed eq 0
  echo "error: no operating point"
  quit 1
end
let supply = v(vdd)
while weight >= 1
  let ron_try = ron_code + weight
  let rtt_try = rtt_code + weight
  let bit = 0
  while bit < 6
    let level = supply*(floor(ron_try/2^bit)-2*floor(ron_try/2^(bit+1)))
    alter vpd$&bit = $&level
    let level = supply*(1-floor(rtt_try/2^bit)+2*floor(rtt_try/2^(bit+1)))
    alter vpu$&bit = $&level
    let bit = bit + 1
  end
  destroy all
  op
  strcmp missed $curplot const
  if $missed eq 0
    echo "error: no operating point in the search"
    quit 1
  end
  if v(padc)/(-i(vpadc)) > 50
    let ron_code = ron_try
  end
  if (v(vdd)-v(padtc))/i(vpadtc) > 50
    let rtt_code = rtt_try
  end
  let weight = weight/2
end
let code = 0
while code < 2
  let ron_try = ron_code + code
  let rtt_try = rtt_code + code
  let bit = 0
  while bit < 6
    let level = supply*(floor(ron_try/2^bit)-2*floor(ron_try/2^(bit+1)))
    alter vpd$&bit = $&level
    let level = supply*(1-floor(rtt_try/2^bit)+2*floor(rtt_try/2^(bit+1)))
    alter vpu$&bit = $&level
    let bit = bit + 1
  end
  destroy all
  op
  strcmp missed $curplot const
  if $missed eq 0
    echo "error: no operating point in the search"
    quit 1
  end
  if code = 0
    let ron_here = abs(v(padc)/(-i(vpadc))-50)
    let rtt_here = abs((v(vdd)-v(padtc))/i(vpadtc)-50)
  else
    if abs(v(padc)/(-i(vpadc))-50) < ron_here
      let ron_code = ron_try
    end
    if abs((v(vdd)-v(padtc))/i(vpadtc)-50) < rtt_here
      let rtt_code = rtt_try
    end
  end
  let code = code + 1
end
if ron_code <= 0 | ron_code >= 63 | rtt_code <= 0 | rtt_code >= 63
  echo "error: a code at the end of its range, ron $&ron_code rtt $&rtt_code"
  quit 1
end
let bit = 0
while bit < 6
  let level = supply*(floor(ron_code/2^bit)-2*floor(ron_code/2^(bit+1)))
  alter vpd$&bit = $&level
  let level = supply*(1-floor(rtt_code/2^bit)+2*floor(rtt_code/2^(bit+1)))
  alter vpu$&bit = $&level
  let bit = bit + 1
end

* pattern
destroy all
tran 10p 10n
strcmp missed $curplot const
if $missed eq 0
  echo "error: transient failed"
  quit 1
end
let igp = v(gpi)-v(gp)
meas tran v_hi avg v(padp) from=1.5n to=2.4n
meas tran v_lo avg v(padp) from=4.3n to=4.9n
meas tran i_lo avg i(vdrv) from=4.3n to=4.9n
let v20 = v_lo + 0.2*(v_hi-v_lo)
let v80 = v_lo + 0.8*(v_hi-v_lo)
meas tran fall_ps trig v(padp) val=$&v80 fall=1 targ v(padp) val=$&v20 fall=1
meas tran rise_ps trig v(padp) val=$&v20 rise=1 targ v(padp) val=$&v80 rise=1
meas tran q_gp integ igp from=2.4n to=3.4n
if v_hi < 0 | v_lo < 0 | i_lo < 0 | fall_ps < 0 | rise_ps < 0 | q_gp < 0
  echo "error: a measurement failed"
  quit 1
end
let fall_ps = fall_ps*1e12
let rise_ps = rise_ps*1e12
let edge_ps = fall_ps
if rise_ps > fall_ps
  let edge_ps = rise_ps
end
let swing_v = v_hi - v_lo
let ipd_ma = i_lo*1e3
let cgp_ff = q_gp/supply*1e15

echo "ron_code = $&ron_code"
echo "rtt_code = $&rtt_code"
echo "edge_ps = $&edge_ps"
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
echo "swing_v = $&swing_v"
echo "vlow_v = $&v_lo"
echo "ipd_ma = $&ipd_ma"
echo "cgp_ff = $&cgp_ff"
.endc
.end
