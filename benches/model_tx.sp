model tx: pre-driver, driver, near-end termination and pads into matched 50 ohm lines, one rise and one fall
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/predrv.sp
.include $ROOT/spice/drv.sp
.include $ROOT/spice/term.sp
.include $ROOT/spice/pad.sp

.param ron_code=32 rtt_code=32
Vdd vdd 0 {vdd}

* codes from the legs run; the termination's are active low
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

* mux41's output stage stand-in: kit inverters from 50 ps edges; data rises at 1.5 ns, falls at 4 ns
Vd d 0 pwl(0 0 1.5n 0 1.55n {vdd} 4n {vdd} 4.05n 0)
Vdb db 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 4n 0 4.05n {vdd})
Xip dp db vdd 0 sg13g2_inv_4
Xin dn d vdd 0 sg13g2_inv_4

Xpre gp gn dp dn vdd 0 predrv
Xdrv padp padn gp gn pd0 pd1 pd2 pd3 pd4 pd5 vdd 0 drv
Xtermp padp pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
Xtermn padn pu0 pu1 pu2 pu3 pu4 pu5 0 vdd 0 term
Xpadp padp vdd 0 pad
Xpadn padn vdd 0 pad

* fixture: 50 ohm lines, far ends matched to vdd; echoes return after the run
Tp padp 0 farp 0 z0=50 td=5n
Tn padn 0 farn 0 z0=50 td=5n
Rfp farp vdd 50
Rfn farn vdd 50

.control
set num_threads=1
set wr_singlescale
tran 2p 6.5n 0 5p
wrdata model_tx.txt v(padp) v(padn)
.endc
.end
