predrv input capacitance: supply charge of a kit inverter driving dp, against an unloaded twin
.include $ROOT/spice/predrv.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 {vdd}
Va va 0 {vdd}
Vr vr 0 {vdd}

* 1010 at 1.6 Gb/s, 50 ps edges, into two kit inverters
Vin in 0 PULSE(0 {vdd} 100p 50p 50p 575p 1.25n)
Xia dp in va 0 sg13g2_inv_1
Xir nc in vr 0 sg13g2_inv_1
Xib dn in vdd 0 sg13g2_buf_1

Xpre gp gn dp dn vdd 0 predrv
* driver gate stand-in
Cgp gp 0 250f
Cgn gn 0 250f
* wire est. 20 um each
Cwp gp 0 4f
Cwn gn 0 4f

.control
set num_threads=1
tran 5p 12.6n 0 20p
let vs = v(vdd)[0]
meas tran ia avg i(va) from=2.6n to=12.6n
meas tran ir avg i(vr) from=2.6n to=12.6n
let cin_predrv_ff = (ir - ia)*10e-9/vs/8*1e15
echo "cin_predrv_ff = $&cin_predrv_ff"
.endc
.end
