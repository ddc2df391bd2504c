* garbled bus for the channel bench: no node at the last coupler
.subckt bus txp txn m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n m8p m8n vtt vss
R1 txp vtt 100
R2 txn vtt 100
.ends bus
