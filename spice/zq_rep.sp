* zq replica: the driver's and termination's own legs trimmed at the pad's low level, 2/3 vdd.
* phase 0: two termination units against the off-chip 240 ohm at zq; phase 1: one driver unit
* against two pull-up copies at the calibrated code, at mid. rep carries the selected node to zq_cmp.
* codes active high from the logic (larger = more legs = lower resistance); en off leaves no current

.subckt zq_rep_nand y a b vdd vss
* static code line into at most 154 um of leg gate (bit 5, four units); settled before the
* comparator's next decision half a cycle later at every corner run
XN0 y a n1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 n1 b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 y a vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
XP1 y b vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
.ends zq_rep_nand

.subckt zq_rep_tg y a on onb vdd vss
* node select into one comparator gate, no dc current: the pmos passes 0.8 V, the nmos helps
XN0 y on a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP0 y onb a vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1
.ends zq_rep_tg

.subckt zq_rep rep zq mid pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 phase en vdd vss
* pull-up gate lines, active low: one line feeds the units at zq and the copies at mid
XGUB gub en en vdd vss zq_rep_nand
XGU0 gu0 en pu0 vdd vss zq_rep_nand
XGU1 gu1 en pu1 vdd vss zq_rep_nand
XGU2 gu2 en pu2 vdd vss zq_rep_nand
XGU3 gu3 en pu3 vdd vss zq_rep_nand
XGU4 gu4 en pu4 vdd vss zq_rep_nand
XGU5 gu5 en pu5 vdd vss zq_rep_nand
* pull-down gates take the code lines as the driver's segment gates take theirs, at full
* swing; the base leg stays on, as the driver's does while it pulls down. en need not gate
* them: with the pull-ups off no current flows
* two termination units: 120 ohm against 240 puts zq at 2/3 vdd
XPU zq gub gu0 gu1 gu2 gu3 gu4 gu5 vdd vss term_leg legs=2
* two pull-up copies at the same code, then one driver unit: 240 ohm puts mid at 2/3 vdd
XPC mid gub gu0 gu1 gu2 gu3 gu4 gu5 vdd vss term_leg legs=2
XPD mid vdd pd0 pd1 pd2 pd3 pd4 pd5 vss drv_leg legs=1
* node select: zq in phase 0, mid in phase 1
XNPH0 phb phase vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPPH0 phb phase vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XT0 rep zq phb phase vdd vss zq_rep_tg
XT1 rep mid phase phb vdd vss zq_rep_tg
* wire est. 100 um a gate line
C0 gub vss 15f
C1 gu0 vss 15f
C2 gu1 vss 15f
C3 gu2 vss 15f
C4 gu3 vss 15f
C5 gu4 vss 15f
C6 gu5 vss 15f
C7 pd0 vss 15f
C8 pd1 vss 15f
C9 pd2 vss 15f
C10 pd3 vss 15f
C11 pd4 vss 15f
C12 pd5 vss 15f
* wire est. 60 um zq pin bus, 60 um mid
C13 zq vss 9f
C14 mid vss 9f
* wire est. 150 um to the comparator
C15 rep vss 22f
.ends zq_rep
