rx_dig: strobe and 1.6 Gb/s data through delay line, match, samplers and deser
.include $ROOT/spice/dly_line.sp
.include $ROOT/spice/match.sp
.include $ROOT/spice/strobe_dist.sp
.include $ROOT/spice/sampler.sp
.include $ROOT/spice/deser.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code=0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

vdd vdd 0 {vdd}
vs0 s0 0 {b0*vdd}
vs1 s1 0 {b1*vdd}
vs2 s2 0 {b2*vdd}
vs3 s3 0 {b3*vdd}
vs4 s4 0 {b4*vdd}
vs5 s5 0 {b5*vdd}

* strobe from t = 0, edges on the data's bit boundaries, 40 ps edges
vstb stb0 0 pulse(0 {vdd} 330p 40p 40p 585p 1250p)
xs1 stb1 stb0 vdd 0 sg13g2_inv_1
xs2 stb stb1 vdd 0 sg13g2_inv_2

* 16 UI of zeros, then the first 96 bits of prbs7
vdat dat0 0 pwl(
+ 0 0 11580p 0 11620p {vdd} 15955p {vdd} 15995p 0 19705p 0 19745p {vdd} 20330p {vdd} 20370p 0
+ 23455p 0 23495p {vdd} 24705p {vdd} 24745p 0 27205p 0 27245p {vdd} 27830p {vdd} 27870p 0
+ 28455p 0 28495p {vdd} 29080p {vdd} 29120p 0 30955p 0 30995p {vdd} 33455p {vdd} 33495p 0
+ 34705p 0 34745p {vdd} 35330p {vdd} 35370p 0 37205p 0 37245p {vdd} 37830p {vdd} 37870p 0
+ 38455p 0 38495p {vdd} 39705p {vdd} 39745p 0 40955p 0 40995p {vdd} 42830p {vdd} 42870p 0
+ 43455p 0 43495p {vdd} 44080p {vdd} 44120p 0 44705p 0 44745p {vdd} 45330p {vdd} 45370p 0
+ 46580p 0 46620p {vdd} 49705p {vdd} 49745p 0 50330p 0 50370p {vdd} 50955p {vdd} 50995p 0
+ 53455p 0 53495p {vdd} 55330p {vdd} 55370p 0 57205p 0 57245p {vdd} 57830p {vdd} 57870p 0
+ 59080p 0 59120p {vdd} 59705p {vdd} 59745p 0 60955p 0 60995p {vdd} 62205p {vdd} 62245p 0
+ 62830p 0 62870p {vdd} 64080p {vdd} 64120p 0 64705p 0 64745p {vdd} 65330p {vdd} 65370p 0
+ 65955p 0 65995p {vdd} 67205p {vdd} 67245p 0 67830p 0 67870p {vdd} 70330p {vdd} 70370p 0
+ 70955p 0 70995p {vdd} 71580p {vdd} 71620p 0 )
xd1 dat1 dat0 vdd 0 sg13g2_inv_1
xd2 dat dat1 vdd 0 sg13g2_inv_2

* reset released after 4 ns
vrst rst0 0 pwl(0 {vdd} 4n {vdd} 4.04n 0)
xr1 rstn rst0 vdd 0 sg13g2_inv_1

* strobe path
xdly strd stb s0 s1 s2 s3 s4 s5 vdd 0 dly_line
xdist ck ckf strd vdd 0 strobe_dist

* data path and the bit under test
xmat d dat vdd 0 match
xsam qr qf d ck vdd 0 sampler
xdes w0 w1 w2 w3 w4 w5 w6 w7 clk200r qr qf ck rstn vdd 0 deser
* the deserialiser's reset state as the operating point's first guess: its reset devices
* hold every latch low, and at ss_cold Newton finds that only from this guess
.nodeset v(xdes.r0)=0 v(xdes.r1)=0 v(xdes.p00)=0 v(xdes.p01)=0 v(xdes.p02)=0 v(xdes.p03)=0 v(xdes.p10)=0 v(xdes.p11)=0 v(xdes.p12)=0 v(xdes.p13)=0
.nodeset v(xdes.p20)=0 v(xdes.p21)=0 v(xdes.p22)=0 v(xdes.p23)=0 v(xdes.p30)=0 v(xdes.p31)=0 v(xdes.p32)=0 v(xdes.p33)=0 v(xdes.p40)=0 v(xdes.p41)=0
.nodeset v(xdes.p42)=0 v(xdes.p50)=0 v(xdes.p51)=0 v(xdes.p52)=0 v(xdes.p60)=0 v(xdes.p61)=0 v(xdes.p62)=0 v(xdes.p70)=0 v(xdes.p71)=0 v(xdes.p72)=0
.nodeset v(xdes.rst)={vdd}

* seven more bits on the strobe, at its farthest tap
xq1 qr1 qf1 0 ckf vdd 0 sampler
xq2 qr2 qf2 0 ckf vdd 0 sampler
xq3 qr3 qf3 0 ckf vdd 0 sampler
xq4 qr4 qf4 0 ckf vdd 0 sampler
xq5 qr5 qf5 0 ckf vdd 0 sampler
xq6 qr6 qf6 0 ckf vdd 0 sampler
xq7 qr7 qf7 0 ckf vdd 0 sampler

* the logic's capture flops
xl0 l0 lb0 clk200r w0 vdd vdd 0 sg13g2_dfrbp_1
xl1 l1 lb1 clk200r w1 vdd vdd 0 sg13g2_dfrbp_1
xl2 l2 lb2 clk200r w2 vdd vdd 0 sg13g2_dfrbp_1
xl3 l3 lb3 clk200r w3 vdd vdd 0 sg13g2_dfrbp_1
xl4 l4 lb4 clk200r w4 vdd vdd 0 sg13g2_dfrbp_1
xl5 l5 lb5 clk200r w5 vdd vdd 0 sg13g2_dfrbp_1
xl6 l6 lb6 clk200r w6 vdd vdd 0 sg13g2_dfrbp_1
xl7 l7 lb7 clk200r w7 vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
let ui = 625e-12
let t0 = 1600e-12
let vh = @vdd[dc]/2
compose pat values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 0 0 0 0
let npat = length(pat)

* delays of the data path at the sampler and of the strobe at codes 0 and 63
let dd = -1
let ds0 = -1
let ds63 = -1
alterparam code = 0
reset
tran 5p 16.4n
meas tran td1 when v(d)=vh rise=1
meas tran ts1 when v(ck)=vh rise=4
let dd = td1 - (t0 + 16*ui)
let ds0 = ts1 - (t0 + 4*ui)
destroy all
alterparam code = 63
reset
tran 5p 9.8n
* the first edges after a quiet strobe can be lost at long codes: take the edge
* that leaves 500 ps to 1.75 ns after code 0's
let ts2 = -1
let tfrom = t0 + 4*ui + ds0 + 500p
meas tran ts2 when v(ck)=vh rise=1 td=$&tfrom
let ds63 = ts2 - (t0 + 4*ui)
destroy all
if dd lt 0 or ds0 lt 0 or ds63 lt 0
  echo "error: delay calibration failed"
  quit 1
end

* code that puts the strobe half a UI after the data's edges
let lsb = (ds63 - ds0)/63
let x = ui/2 - (ds0 - dd)
let x = x - ui*floor(x/ui)
let code = floor(x/lsb + 0.5)
if code gt 63
  let code = 63
end
let lsb_ps = lsb*1e12
echo "code = $&code"
echo "lsb_ps = $&lsb_ps"

* main run
alterparam code = $&code
reset
tran 5p 91.6n
let n = length(time)
let tt = time[1,n-1]
let up = (v(clk200r)[1,n-1] gt vh)*(v(clk200r)[0,n-2] le vh)
let nup = floor(mean(up)*(n-1) + 0.5)
let nw = 0
let rx = vector(160)*0
let tw = vector(20)*0
let k = 1
while k le nup and k lt 20
  let tk = -1
  meas tran tk when v(clk200r)=vh rise=$&k
  if tk lt 0
    break
  end
  if tk gt 6n
    let tw[nw] = tk
    let j = 0
    while j lt 8
      let wj = -10
      meas tran wj find v(w$&j) at=$&tk
      if wj lt -5
        echo "error: word sample failed"
        quit 1
      end
      let rx[8*nw+j] = wj gt vh
      let j = j + 1
    end
    let nw = nw + 1
  end
  let k = k + 1
end
let nrx = 8*nw

* best alignment of the received stream against the sent bits
let best = -1
let bestbits = 0
let besto = 0
let o = 16 - nrx
while o lt npat
  let i0 = 16 - o
  if i0 lt 0
    let i0 = 0
  end
  let i1 = npat - 5 - o
  if i1 gt nrx - 1
    let i1 = nrx - 1
  end
  if i1 - i0 ge 63
    let e = mean(abs(rx[i0,i1] - pat[i0+o,i1+o]))*(i1-i0+1)
    if best lt 0 or e lt best
      let best = e
      let bestbits = i1 - i0 + 1
      let besto = o
    end
  end
  let o = o + 1
end
if best lt 0
  echo "error: fewer than 64 bits received"
  quit 1
end
echo "errors = $&best"
echo "bits = $&bestbits"

* valid window of w0..w7 around each clk200r rising edge, to one time step
let before = 1
let after = 1
let j = 0
while j lt 8
  let e = abs((v(w$&j)[1,n-1] gt vh) - (v(w$&j)[0,n-2] gt vh))
  let te = e*tt
  let k = 1
  while k lt nw
    let tprev = tw[k-1]
    let tnow = tw[k]
    let tlast = vecmax(te*(te lt tnow)*(te gt tprev))
    if tlast gt 0 and tnow - tlast lt before
      let before = tnow - tlast
    end
    let tnext = vecmin(te + (1 - e) + (te lt tnow))
    if tnext - tnow lt after
      let after = tnext - tnow
    end
    let k = k + 1
  end
  let j = j + 1
end
if before gt 0.5 or after gt 0.5
  echo "error: no w transition found"
  quit 1
end
let valid_from_ps = -before*1e12
let valid_to_ps = after*1e12
echo "valid_from_ps = $&valid_from_ps"
echo "valid_to_ps = $&valid_to_ps"

.endc
.end
