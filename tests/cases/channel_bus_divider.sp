* known bus for the channel bench: the last coupler's node halfway down a 50 + 50 ohm divider on each leg
.subckt bus txp txn m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n m8p m8n vtt vss
R1 txp c8p 50
R2 c8p vtt 50
R3 txn c8n 50
R4 c8n vtt 50
.ends bus
