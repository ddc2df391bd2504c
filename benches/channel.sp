board channel: through loss to the last coupler and coupled pulses at modules 1 and 8
.include $ROOT/benches/bus.sp
.include $ROOT/spice/pad.sp
vsup vdd 0 {vdd}
vterm vtt 0 {vdd}

* generator: 0 to vdd behind 50 ohm on each leg, so the pads swing 0.8-1.2 V like the driver
vgp gp 0 dc 0 ac 0.5 pwl(0 0 1n 0 {1n+rise} {vdd})
vgn gn 0 dc {vdd} ac -0.5 pwl(0 {vdd} 1n {vdd} {1n+rise} 0)
.param rise=250p
rgp gp txp 50
rgn gn txn 50

* controller: near-end termination and pads
XRtp txp vtt 0 rppd w=20u l=3.58u b=0 m=1
XRtn txn vtt 0 rppd w=20u l=3.58u b=0 m=1
xptp txp vdd 0 pad
xptn txn vdd 0 pad

* modules: pad and 50 ohm termination on every pad
.subckt module_load pad vtt vdd vss
XR1 pad vtt vss rppd w=20u l=3.58u b=0 m=1
xp pad vdd vss pad
.ends module_load
xm1p m1p vtt vdd 0 module_load
xm1n m1n vtt vdd 0 module_load
xm2p m2p vtt vdd 0 module_load
xm2n m2n vtt vdd 0 module_load
xm3p m3p vtt vdd 0 module_load
xm3n m3n vtt vdd 0 module_load
xm4p m4p vtt vdd 0 module_load
xm4n m4n vtt vdd 0 module_load
xm5p m5p vtt vdd 0 module_load
xm5n m5n vtt vdd 0 module_load
xm6p m6p vtt vdd 0 module_load
xm6n m6n vtt vdd 0 module_load
xm7p m7p vtt vdd 0 module_load
xm7n m7n vtt vdd 0 module_load
xm8p m8p vtt vdd 0 module_load
xm8n m8n vtt vdd 0 module_load
xbus txp txn m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n m8p m8n vtt 0 bus

.control
set num_threads=1
save txp txn xbus.c8p xbus.c8n m1p m1n m8p m8n

* through loss, bus at the last coupler against the controller pads
ac lin 1 800meg 800meg
let loss = -db((v(xbus.c8p) - v(xbus.c8n)) / (v(txp) - v(txn)))
echo "loss_db = $&loss"

* 0.8 V differential steps, 20-80 % edges of 150 ps, the driver's own 40 ps at the pad, and 240 ps;
* the pulse peaks at modules 1 and 8 and the largest excursion 1-8 ns after each peak
tran 2p 12n
let d8 = v(m8p) - v(m8n)
let d1 = v(m1p) - v(m1n)
meas tran pk8 max d8 from=1n to=5n
meas tran pk1 max d1 from=1n to=5n
meas tran tpk8 when d8=pk8*0.99 rise=1
meas tran tpk1 when d1=pk1*0.99 rise=1
let wfrom = tpk8 + 1n
let wto = tpk8 + 8n
meas tran hi8 max d8 from=$&wfrom to=$&wto
meas tran lo8 min d8 from=$&wfrom to=$&wto
let wfrom = tpk1 + 1n
let wto = tpk1 + 8n
meas tran hi1 max d1 from=$&wfrom to=$&wto
meas tran lo1 min d1 from=$&wfrom to=$&wto
let pulse_m8 = pk8 * 1000
let pulse_m1 = pk1 * 1000
let ripple_m8 = 1000 * max(abs(hi8), abs(lo8))
let ripple_m1 = 1000 * max(abs(hi1), abs(lo1))
echo "pulse_m8_mv = $&pulse_m8"
echo "pulse_m1_mv = $&pulse_m1"
echo "ripple_m8_mv = $&ripple_m8"
echo "ripple_m1_mv = $&ripple_m1"
destroy all

alterparam rise = 67p
reset
tran 1p 12n
let d8 = v(m8p) - v(m8n)
let d1 = v(m1p) - v(m1n)
meas tran pk8 max d8 from=1n to=5n
meas tran pk1 max d1 from=1n to=5n
meas tran tpk8 when d8=pk8*0.99 rise=1
meas tran tpk1 when d1=pk1*0.99 rise=1
let wfrom = tpk8 + 1n
let wto = tpk8 + 8n
meas tran hi8 max d8 from=$&wfrom to=$&wto
meas tran lo8 min d8 from=$&wfrom to=$&wto
let wfrom = tpk1 + 1n
let wto = tpk1 + 8n
meas tran hi1 max d1 from=$&wfrom to=$&wto
meas tran lo1 min d1 from=$&wfrom to=$&wto
let pulse_m8 = pk8 * 1000
let pulse_m1 = pk1 * 1000
let ripple_m8 = 1000 * max(abs(hi8), abs(lo8))
let ripple_m1 = 1000 * max(abs(hi1), abs(lo1))
echo "pulse_m8_40ps_mv = $&pulse_m8"
echo "pulse_m1_40ps_mv = $&pulse_m1"
echo "ripple_m8_40ps_mv = $&ripple_m8"
echo "ripple_m1_40ps_mv = $&ripple_m1"
destroy all

alterparam rise = 400p
reset
tran 2p 12n
let d8 = v(m8p) - v(m8n)
let d1 = v(m1p) - v(m1n)
meas tran pk8 max d8 from=1n to=5n
meas tran pk1 max d1 from=1n to=5n
meas tran tpk8 when d8=pk8*0.99 rise=1
meas tran tpk1 when d1=pk1*0.99 rise=1
let wfrom = tpk8 + 1n
let wto = tpk8 + 8n
meas tran hi8 max d8 from=$&wfrom to=$&wto
meas tran lo8 min d8 from=$&wfrom to=$&wto
let wfrom = tpk1 + 1n
let wto = tpk1 + 8n
meas tran hi1 max d1 from=$&wfrom to=$&wto
meas tran lo1 min d1 from=$&wfrom to=$&wto
let pulse_m8 = pk8 * 1000
let pulse_m1 = pk1 * 1000
let ripple_m8 = 1000 * max(abs(hi8), abs(lo8))
let ripple_m1 = 1000 * max(abs(hi1), abs(lo1))
echo "pulse_m8_240ps_mv = $&pulse_m8"
echo "pulse_m1_240ps_mv = $&pulse_m1"
echo "ripple_m8_240ps_mv = $&ripple_m8"
echo "ripple_m1_240ps_mv = $&ripple_m1"
.endc
.end
