speed ring: its frequency, the divide by 8 and the count the logic reads over 64 clk100 cycles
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
tran 5p 34n
let vs = v(vdd)
let half = vs[0] / 2
* the ring over ten periods and the divided output over three, after the first two ns
meas tran tring trig v(x1.r6) val=$&half rise=5 targ v(x1.r6) val=$&half rise=15
meas tran tosc trig v(osc) val=$&half rise=2 targ v(osc) val=$&half rise=5
meas tran tload trig v(qc) val=$&half rise=1 targ v(qc) val=$&half rise=2
let ring_mhz = 1e-6 * 10 / tring
let osc_mhz = 1e-6 * 3 / tosc
let divide = (tosc / 3) / (tring / 10)
* the logic counts rising edges of the divided output over 64 clk100 cycles
let count_div8 = floor(640n / (tosc / 3))
let load_divide = tload / (tosc / 3)
echo "ring_mhz = $&ring_mhz"
echo "osc_mhz = $&osc_mhz"
echo "divide = $&divide"
echo "count_div8 = $&count_div8"
echo "load_divide = $&load_divide"
.endc
.end
