* known load for the pad bench: 150 fF, no junctions
.subckt pad pad vdd vss
C1 pad vss 150f
.ends pad
