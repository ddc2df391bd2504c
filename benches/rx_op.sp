receiver front end operating point, quiet line
.include $ROOT/spice/rx_fe.sp
.include $ROOT/spice/rx_dac.sp

vdd vdd 0 {vdd}

* quiet line: 50 ohm source at the idle level, 50 ohm termination and 200 fF per pad
vsp sp 0 {vdd}
vsn sn 0 {vdd}
rsp sp inp 50
rsn sn inn 50
rtp inp vdd 50
rtn inn vdd 50
cpp inp 0 200f
cpn inn 0 200f

* dac at code 64 through 1 kohm, gain bit low
vc0 c0s 0 0
vc6 c6s 0 {vdd}
rc0 c0s c0 1k
rc1 c0s c1 1k
rc2 c0s c2 1k
rc3 c0s c3 1k
rc4 c0s c4 1k
rc5 c0s c5 1k
rc6 c6s c6 1k
vcal cal 0 0

x1 q qb inp inn cal ofp ofn vdd 0 rx_fe
x2 ofp ofn c0 c1 c2 c3 c4 c5 c6 vdd 0 rx_dac
cq q 0 5f
cqb qb 0 5f

.option noopiter
.control
set num_threads=1
op
* margin = V_ds - V_dsat, with V_dsat the PSP model's own vdss
let vdsat_margin_xn1 = @n.x1.xn1.nsg13_lv_nmos[vsat]
let vdsat_margin_xn2 = @n.x1.xn2.nsg13_lv_nmos[vsat]
let vdsat_margin_xp1 = @n.x1.xp1.nsg13_lv_pmos[vsat]
let vdsat_margin_xp2 = @n.x1.xp2.nsg13_lv_pmos[vsat]
let vdsat_margin_xn3 = @n.x1.xn3.nsg13_lv_nmos[vsat]
let out_v = v(ofp)
let bias_v = v(ofn)
let gate_v = v(x1.gp)
let tail_v = v(x1.tail)
let gm_ms = 1000 * @n.x1.xn1.nsg13_lv_nmos[gm]
let supply_ua = -1e6 * i(vdd)
echo "vdsat_margin_xn1 = $&vdsat_margin_xn1"
echo "vdsat_margin_xn2 = $&vdsat_margin_xn2"
echo "vdsat_margin_xp1 = $&vdsat_margin_xp1"
echo "vdsat_margin_xp2 = $&vdsat_margin_xp2"
echo "vdsat_margin_xn3 = $&vdsat_margin_xn3"
echo "out_v = $&out_v"
echo "bias_v = $&bias_v"
echo "gate_v = $&gate_v"
echo "tail_v = $&tail_v"
echo "gm_ms = $&gm_ms"
echo "supply_ua = $&supply_ua"
.endc
.end
