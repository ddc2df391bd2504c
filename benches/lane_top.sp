* lane top level: controller transmit bit, module receive bit, module load
.subckt txbit padp padn clk200 d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 rstn
+ pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5 vdd vss
xclk ck0 ck1 ck2 ck3 ph0 ph1 ph2 ph3 vdd vss clkbuf
xser q0 q1 q2 q3 clk200 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck2 rstn vdd vss ser84
xmux dp dn q0 q1 q2 q3 ck0 ck1 ck2 ck3 vdd vss mux41
xpre gp gn dp dn vdd vss predrv
xdrv padp padn gp gn pd0 pd1 pd2 pd3 pd4 pd5 vdd vss drv
* near-end termination, always on in the write direction; codes active low, the complement of the
* logic's term_pu_o (lane.py ties a set bit's pin to ground)
xtermp padp pu0 pu1 pu2 pu3 pu4 pu5 vss vdd vss term
xtermn padn pu0 pu1 pu2 pu3 pu4 pu5 vss vdd vss term
xpadp padp vdd vss pad
xpadn padn vdd vss pad
.ends

* the strobe transmitter: txbit sending 10101010 for ever. ser84's outputs are then constant, so
* ser84_strobe (lane.py, serializer_stand_in) ties them to their rails and keeps only ser84's
* local clock inverters and their wire, the load that clkbuf sees
.subckt txstrobe padp padn ph0 ph1 ph2 ph3 pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5 vdd vss
xclk ck0 ck1 ck2 ck3 ph0 ph1 ph2 ph3 vdd vss clkbuf
xser q0 q1 q2 q3 ck0 ck2 vdd vss ser84_strobe
xmux dp dn q0 q1 q2 q3 ck0 ck1 ck2 ck3 vdd vss mux41
xpre gp gn dp dn vdd vss predrv
xdrv padp padn gp gn pd0 pd1 pd2 pd3 pd4 pd5 vdd vss drv
xtermp padp pu0 pu1 pu2 pu3 pu4 pu5 vss vdd vss term
xtermn padn pu0 pu1 pu2 pu3 pu4 pu5 vss vdd vss term
xpadp padp vdd vss pad
xpadn padn vdd vss pad
.ends

.subckt rxfront q qb padp padn cal c0 c1 c2 c3 c4 c5 c6 pu0 pu1 pu2 pu3 pu4 pu5 vdd vss
xpadp padp vdd vss pad
xpadn padn vdd vss pad
xtermp padp pu0 pu1 pu2 pu3 pu4 pu5 vss vdd vss term
xtermn padn pu0 pu1 pu2 pu3 pu4 pu5 vss vdd vss term
xfe q qb padp padn cal ofp ofn vdd vss rx_fe
xdac ofp ofn c0 c1 c2 c3 c4 c5 c6 vdd vss rx_dac
.ends

* modules 1 to 7: pad, termination and the receiver's input capacitance. The termination is kit
* rppd, module_units units in parallel trimmed to the calibrated leg's resistance at the corner:
* these modules are quiet and their legs' gates static; the 28 transistor terminations held a quarter
* of the lane's devices, and the resistors moved module 8's pad by 0.22 mV at most (hand run, tt, first 12 ns)
.subckt modload padp padn vdd vss
xpadp padp vdd vss pad
xpadn padn vdd vss pad
xtermp padp vdd vss rppd w=0.5u l=7.36u b=0 m={module_units}
xtermn padn vdd vss rppd w=0.5u l=7.36u b=0 m={module_units}
* termination legs and rx_fe input at 800 MHz, from the run's .ac of module 8's cells
cinp padp vss {module_extra}
cinn padn vss {module_extra}
.ends
