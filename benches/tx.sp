tx digital path: clkbuf, ser84, mux41, predrv from kit-cell clocks and RTL flops into the driver's gate load
.include $ROOT/spice/clkbuf.sp
.include $ROOT/spice/ser84.sp
.include $ROOT/spice/mux41.sp
.include $ROOT/spice/predrv.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: vtx feeds the four blocks alone
Vdd vdd 0 {vdd}
Vtx vtx 0 {vdd}

* four 400 MHz phases, 60 ps edges, through kit buffers
Vph0 phs0 0 PULSE(0 {vdd} 1n 60p 60p 1.19n 2.5n)
Vph1 phs1 0 PULSE(0 {vdd} 1.625n 60p 60p 1.19n 2.5n)
Vph2 phs2 0 PULSE(0 {vdd} 2.25n 60p 60p 1.19n 2.5n)
Vph3 phs3 0 PULSE(0 {vdd} 2.875n 60p 60p 1.19n 2.5n)
Xb0 ph0 phs0 vdd 0 sg13g2_buf_4
Xb1 ph1 phs1 vdd 0 sg13g2_buf_4
Xb2 ph2 phs2 vdd 0 sg13g2_buf_4
Xb3 ph3 phs3 vdd 0 sg13g2_buf_4

* reset released between ck0 rises, at 9.75 ns
Vrst rsts 0 PWL(0 0 9.75n 0 9.81n {vdd})
Xbr rstn rsts vdd 0 sg13g2_buf_1

* RTL output flops on clk200 through a kit clock buffer; word w on D from 8.5 + 5w ns
* words d0..d7: 10101010 10101010 11110000 00001111 11111111 00000000 10000001 01111110, then PRBS7
Xbc clkr clk200 vdd 0 sg13g2_buf_4
Vd0 ds0 0 PWL(0 0 8.5n 0 8.55n {vdd} 23.5n {vdd} 23.55n 0 28.5n 0 28.55n {vdd} 33.5n {vdd} 33.55n 0 38.5n 0 38.55n {vdd} 43.5n {vdd} 43.55n 0 48.5n 0 48.55n {vdd} 53.5n {vdd} 53.55n 0 68.5n 0 68.55n {vdd} 73.5n {vdd} 73.55n 0 78.5n 0 78.55n {vdd} 88.5n {vdd} 88.55n 0)
Vd1 ds1 0 PWL(0 0 18.5n 0 18.55n {vdd} 23.5n {vdd} 23.55n 0 28.5n 0 28.55n {vdd} 33.5n {vdd} 33.55n 0 43.5n 0 43.55n {vdd} 53.5n {vdd} 53.55n 0 63.5n 0 63.55n {vdd} 88.5n {vdd} 88.55n 0)
Vd2 ds2 0 PWL(0 0 8.5n 0 8.55n {vdd} 23.5n {vdd} 23.55n 0 28.5n 0 28.55n {vdd} 33.5n {vdd} 33.55n 0 43.5n 0 43.55n {vdd} 53.5n {vdd} 53.55n 0 68.5n 0 68.55n {vdd} 73.5n {vdd} 73.55n 0 83.5n 0 83.55n {vdd} 88.5n {vdd} 88.55n 0)
Vd3 ds3 0 PWL(0 0 18.5n 0 18.55n {vdd} 23.5n {vdd} 23.55n 0 28.5n 0 28.55n {vdd} 33.5n {vdd} 33.55n 0 43.5n 0 43.55n {vdd} 53.5n {vdd} 53.55n 0 58.5n 0 58.55n {vdd} 68.5n {vdd} 68.55n 0 73.5n 0 73.55n {vdd})
Vd4 ds4 0 PWL(0 0 8.5n 0 8.55n {vdd} 18.5n {vdd} 18.55n 0 23.5n 0 23.55n {vdd} 33.5n {vdd} 33.55n 0 43.5n 0 43.55n {vdd} 53.5n {vdd} 53.55n 0 58.5n 0 58.55n {vdd} 63.5n {vdd} 63.55n 0 73.5n 0 73.55n {vdd} 78.5n {vdd} 78.55n 0 83.5n 0 83.55n {vdd})
Vd5 ds5 0 PWL(0 0 23.5n 0 23.55n {vdd} 33.5n {vdd} 33.55n 0 43.5n 0 43.55n {vdd} 58.5n {vdd} 58.55n 0 68.5n 0 68.55n {vdd} 73.5n {vdd} 73.55n 0 78.5n 0 78.55n {vdd} 83.5n {vdd} 83.55n 0 88.5n 0 88.55n {vdd})
Vd6 ds6 0 PWL(0 0 8.5n 0 8.55n {vdd} 18.5n {vdd} 18.55n 0 23.5n 0 23.55n {vdd} 33.5n {vdd} 33.55n 0 43.5n 0 43.55n {vdd} 53.5n {vdd} 53.55n 0 83.5n 0 83.55n {vdd} 88.5n {vdd} 88.55n 0)
Vd7 ds7 0 PWL(0 0 23.5n 0 23.55n {vdd} 33.5n {vdd} 33.55n 0 38.5n 0 38.55n {vdd} 43.5n {vdd} 43.55n 0 63.5n 0 63.55n {vdd} 68.5n {vdd} 68.55n 0 73.5n 0 73.55n {vdd} 78.5n {vdd} 78.55n 0)
Xr0 d0 dq0 clkr ds0 rstn vdd 0 sg13g2_dfrbp_1
Xr1 d1 dq1 clkr ds1 rstn vdd 0 sg13g2_dfrbp_1
Xr2 d2 dq2 clkr ds2 rstn vdd 0 sg13g2_dfrbp_1
Xr3 d3 dq3 clkr ds3 rstn vdd 0 sg13g2_dfrbp_1
Xr4 d4 dq4 clkr ds4 rstn vdd 0 sg13g2_dfrbp_1
Xr5 d5 dq5 clkr ds5 rstn vdd 0 sg13g2_dfrbp_1
Xr6 d6 dq6 clkr ds6 rstn vdd 0 sg13g2_dfrbp_1
Xr7 d7 dq7 clkr ds7 rstn vdd 0 sg13g2_dfrbp_1

* transmit path
Xclk ck0 ck1 ck2 ck3 ph0 ph1 ph2 ph3 vtx 0 clkbuf
Xser q0 q1 q2 q3 clk200 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck2 rstn vtx 0 ser84
Xmux dp dn q0 q1 q2 q3 ck0 ck1 ck2 ck3 vtx 0 mux41
Xpre gp gn dp dn vtx 0 predrv

* driver gate stand-in
Cgp gp 0 250f
Cgn gn 0 250f
* wire est. 20 um each
Cwp gp 0 4f
Cwn gn 0 4f

.control
set num_threads=1
save v(vtx) i(vtx) v(ph0) v(ph1) v(ph2) v(ph3) v(ck0) v(ck1) v(ck2) v(ck3) v(clk200) v(d0)
save v(q0) v(q1) v(q2) v(q3) v(dp) v(dn) v(gp) v(gn)
tran 10p 95n 0 50p
let vh = 0.5*v(vtx)[0]
let v2 = 0.2*v(vtx)[0]
let v8 = 0.8*v(vtx)[0]
let v1 = 0.1*v(vtx)[0]
let v9 = 0.9*v(vtx)[0]
let ui = 625e-12
foreach nm tc0 tck tdp tp0 tp1 td0 q0t q1t q2t q3t
  let $nm = 1e9
end

* word alignment: clk200's first edge, the ck0 edge behind it, d0 of word 0 at dp
meas tran tc0 when v(clk200)=$&vh rise=1
let tw = tc0 - 2*ui
meas tran tck when v(ck0)=$&vh rise=1 td=$&tw
meas tran tdp when v(dp)=$&vh rise=1 td=$&tc0

* clk200 over ten periods
meas tran tp0 when v(clk200)=$&vh rise=2
meas tran tp1 when v(clk200)=$&vh rise=12

* RTL data after the ck0 edge, and each q's first move after it
meas tran td0 when v(d0)=$&vh rise=1 td=$&tc0
meas tran q0t when v(q0)=$&vh cross=1 td=$&tc0
meas tran q1t when v(q1)=$&vh cross=1 td=$&tc0
meas tran q2t when v(q2)=$&vh cross=1 td=$&tc0
meas tran q3t when v(q3)=$&vh cross=1 td=$&tc0

* clock edges 20-80 and 10-90, delays from each phase, at the 20th period
foreach k 0 1 2 3
  foreach nm rr$k ff$k rw$k fw$k dr$k df$k
    let $nm = 1e9
  end
  meas tran rr$k trig v(ck$k) val=$&v2 rise=20 targ v(ck$k) val=$&v8 rise=20
  meas tran ff$k trig v(ck$k) val=$&v8 fall=20 targ v(ck$k) val=$&v2 fall=20
  meas tran rw$k trig v(ck$k) val=$&v1 rise=20 targ v(ck$k) val=$&v9 rise=20
  meas tran fw$k trig v(ck$k) val=$&v9 fall=20 targ v(ck$k) val=$&v1 fall=20
  meas tran dr$k trig v(ph$k) val=$&vh rise=20 targ v(ck$k) val=$&vh rise=20
  meas tran df$k trig v(ph$k) val=$&vh fall=20 targ v(ck$k) val=$&vh fall=20
end

* gate drive after word 0: 20-80 edges, gp against gn at half swing
foreach nm grr gff nrr nff sgr sgf
  let $nm = 1e9
end
meas tran grr trig v(gp) val=$&v2 rise=4 td=$&tdp targ v(gp) val=$&v8 rise=4 td=$&tdp
meas tran gff trig v(gp) val=$&v8 fall=4 td=$&tdp targ v(gp) val=$&v2 fall=4 td=$&tdp
meas tran nrr trig v(gn) val=$&v2 rise=4 td=$&tdp targ v(gn) val=$&v8 rise=4 td=$&tdp
meas tran nff trig v(gn) val=$&v8 fall=4 td=$&tdp targ v(gn) val=$&v2 fall=4 td=$&tdp
meas tran sgr trig v(gn) val=$&vh fall=4 td=$&tdp targ v(gp) val=$&vh rise=4 td=$&tdp
meas tran sgf trig v(gn) val=$&vh rise=4 td=$&tdp targ v(gp) val=$&vh fall=4 td=$&tdp

foreach nm tc0 tck tdp tp0 tp1 td0 q0t q1t q2t q3t rr0 rr1 rr2 rr3 ff0 ff1 ff2 ff3 rw0 rw1 rw2 rw3 fw0 fw1 fw2 fw3 dr0 dr1 dr2 dr3 df0 df1 df2 df3 grr gff nrr nff sgr sgf
  let chk = $nm
  if chk gt 1e6
    echo "error: measurement $nm failed"
    quit 1
  end
end

let latency_ps = (tdp - tc0)*1e12
let mux_delay_ps = (tdp - tck - 4*ui)*1e12
if mux_delay_ps lt 0
  echo "error: d0 reaches dp before its window"
  quit 1
end
if mux_delay_ps gt 0.5*ui*1e12
  echo "error: d0 reaches dp in the wrong window"
  quit 1
end
let clk200_mhz = 10/(tp1 - tp0)/1e6
let d_setup_ps = (2*ui - (td0 - tck))*1e12
compose qt values $&q0t $&q1t $&q2t $&q3t
let qph = (qt - tck) - 2*ui*floor((qt - tck)/(2*ui))
let q_margin_ps = (ui - vecmax(qph))*1e12
compose cke values $&rr0 $&ff0 $&rr1 $&ff1 $&rr2 $&ff2 $&rr3 $&ff3
let edge_ck_ps = vecmax(cke)*1e12
compose ckw values $&rw0 $&fw0 $&rw1 $&fw1 $&rw2 $&fw2 $&rw3 $&fw3
let edge_ck_1090_ps = vecmax(ckw)*1e12
compose ckd values $&dr0 $&df0 $&dr1 $&df1 $&dr2 $&df2 $&dr3 $&df3
let ck_delay_ps = mean(ckd)*1e12
let ck_skew_ps = (vecmax(ckd) - vecmin(ckd))*1e12
compose gedge values $&grr $&gff $&nrr $&nff
let edge_gp_ps = vecmax(gedge)*1e12
* the larger of |sgr| and |sgf|: compose would read a negative sgf as a subtraction
let skew_gpgn_ps = (abs(sgr) + abs(sgf) + abs(abs(sgr) - abs(sgf)))/2*1e12

* supply of the four blocks over the eight PRBS words
let ta = tdp + 64*ui
let tb = tdp + 128*ui
meas tran itx avg i(vtx) from=$&ta to=$&tb
let tx_digital_pj_per_bit = -itx*v(vtx)[0]*ui*1e12

* serial check: every bit mid-UI on dp, dn, gp and gn, then each dp - dn crossing against the UI grid
compose sent values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 1 0 1 1 1 1 1 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let tend = time[length(time) - 1]
if tdp + length(sent)*ui gt tend
  echo "error: run ends before the last bit"
  quit 1
end
linearize v(dp) v(dn) v(gp) v(gn)
let sent = tran1.sent
let tdp = tran1.tdp
let vh = tran1.vh
let ui = tran1.ui
let dt = time[1] - time[0]
let vd = v(dp) - v(dn)
let errors = 0
let gate_errors = 0
let n = 0
while n < length(sent)
  let i = floor((tdp + (n + 0.5)*ui)/dt + 0.5)
  let bp = v(dp)[i] gt vh
  let bn = v(dn)[i] gt vh
  let bgp = v(gp)[i] gt vh
  let bgn = v(gn)[i] gt vh
  if bp ne sent[n]
    let errors = errors + 1
  end
  if bn eq sent[n]
    let gate_errors = gate_errors + 1
  end
  if bgp eq sent[n]
    let gate_errors = gate_errors + 1
  end
  if bgn ne sent[n]
    let gate_errors = gate_errors + 1
  end
  let n = n + 1
end
let bits = length(sent)
let early = 0
let late = 0
let n = 1
while n < length(sent)
  if sent[n] ne sent[n - 1]
    let lo = floor((tdp + (n - 0.4)*ui)/dt)
    let hi = lo + floor(0.8*ui/dt)
    let bl = vd[lo] gt 0
    let bh = vd[hi] gt 0
    if bl eq bh
      echo "error: no dp - dn crossing at bit $&n"
      quit 1
    end
    while hi - lo gt 1
      let mid = floor((lo + hi)/2)
      let bm = vd[mid] gt 0
      if bm eq bl
        let lo = mid
      else
        let hi = mid
      end
    end
    let tx = (lo - vd[lo]/(vd[hi] - vd[lo]))*dt - (tdp + n*ui)
    if tx lt early
      let early = tx
    end
    if tx gt late
      let late = tx
    end
  end
  let n = n + 1
end
let jitter_pp_ps = (late - early)*1e12

echo "errors = $&errors"
echo "bits = $&bits"
echo "gate_errors = $&gate_errors"
echo "latency_ps = $&tran1.latency_ps"
echo "mux_delay_ps = $&tran1.mux_delay_ps"
echo "clk200_mhz = $&tran1.clk200_mhz"
echo "d_setup_ps = $&tran1.d_setup_ps"
echo "q_margin_ps = $&tran1.q_margin_ps"
echo "edge_ck_ps = $&tran1.edge_ck_ps"
echo "edge_ck_1090_ps = $&tran1.edge_ck_1090_ps"
echo "ck_delay_ps = $&tran1.ck_delay_ps"
echo "ck_skew_ps = $&tran1.ck_skew_ps"
echo "edge_gp_ps = $&tran1.edge_gp_ps"
echo "skew_gpgn_ps = $&tran1.skew_gpgn_ps"
echo "jitter_pp_ps = $&jitter_pp_ps"
echo "tx_digital_pj_per_bit = $&tran1.tx_digital_pj_per_bit"
.endc
.end
