* known bus for the channel bench: module 8's pads tap the controller's pads through 1 kohm, module 1's
* through 2 kohm, so each module sees a step, not a pulse, whose height stays through the ripple window
.subckt bus txp txn m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n m8p m8n vtt vss
R1 txp c8p 50
R2 c8p vtt 50
R3 txn c8n 50
R4 c8n vtt 50
R5 txp m8p 1k
R6 txn m8n 1k
R7 txp m1p 2k
R8 txn m1n 2k
.ends bus
