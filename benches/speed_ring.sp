speed ring: frequency and the count the logic reads in one clk100 period
.include $ROOT/spice/speed_ring.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* enable from the logic: 1 kohm, 20 ps edge at 0.5 ns
ven ens 0 pwl(0 0 0.5n 0 0.52n {vdd})
ren ens en 1k

x1 osc en vdd 0 speed_ring
* next stage: the counter's first bit, a kit flop toggling on osc
vrst rsts 0 {vdd}
rrst rsts rstn 1k
xff qc qcb osc qcb rstn vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
tran 2p 13n
let vs = v(vdd)
let half = vs[0] / 2
* ten periods after the first two ns
meas tran t10 trig v(osc) val=$&half rise=5 targ v(osc) val=$&half rise=15
meas tran t5 trig v(qc) val=$&half rise=3 targ v(qc) val=$&half rise=8
let period = t10 / 10
let freq_mhz = 1e-6 / period
let count = floor(10n / period)
let divide = t5 / 5 / period
echo "freq_mhz = $&freq_mhz"
echo "count = $&count"
echo "flop_divide = $&divide"
.endc
.end
