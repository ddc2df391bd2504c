* pad: esd pair, pad metal and mim top-up, >= 200 fF at 800 MHz over 0.8-1.2 V at every corner
.subckt pad pad vdd vss
* 2 kV up diode: 25-35 fF over levels and corners
XD1 vdd pad vss diodevdd_2kv m=1
* 2 kV down diode: 24-27 fF over levels and corners
XD2 vdd pad vss diodevss_2kv m=1
* 9.5 x 9.5 um mim: 123 fF at cap bcs, 137 fF typical
XC1 pad vss cap_cmim w=9.5u l=9.5u m=1
* pad metal est. 80 x 80 um topmetal2: 21 fF area, 10 fF fringe
C1 pad vss 31f
* wire est. 40 um topmetal1 to esd and core
C2 pad vss 4f
.ends pad
