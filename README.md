# oshen-couple

oshen-couple is the data slice of a memory controller and of the buffer chip on each of up to eight
memory modules, in SG13G2 1.2 V CMOS, at 1.6 Gb/s per differential pair. Each module meets the
motherboard bus through a separable electromagnetic coupler instead of a stub, so the receiver sees every
edge as a differentiated pulse of about 400 ps and a few tens of millivolts. The receiver is a
coupled-pulse integrating receiver: a self-biased differential amplifier with AC-coupled inputs, inverter
gain stages and one dynamic latch per polarity that resets itself, so that the data state follows the
polarity of the last pulse. A forwarded half-rate strobe runs through an identical receiver and a
switched-load delay line.

```
 controller (transistors)                                   board                        module 8 (transistors)
 word d0..d7 ─► ser84 ─► mux41 ─► predrv ─► drv ═╦═ pad ══ lead-in ══ C1 .. C7 ══ C8 ══ 25 mm ══ rppd 50R─vdd
   clk200 ◄─ ÷2 ◄─ clkbuf ◄─ ph0..ph3 (400 MHz)  ║ term                          ║ flex 10 mm, coupled
                                                                     rppd 50R ───┘   └─ pad ═╦═ term
 w0..w7 ◄─ deser ◄─ sampler ◄─ match ◄─ rx_fe + rx_dac ◄──────────────────────────────────────╝
 clk200r ◄─ ÷4 ◄── strobe_dist ◄─ dly_line ◄─ rx_fe + rx_dac ◄─ strobe pair: same TX path and channel, 1010
```

## Results

Figures from schematic simulations; no block is drawn yet, and no figure comes from an extracted layout.
The lane figures come from `make lane CORNER=tt` (the same script that signoff runs as the bench `lane`);
the others from the decks named, as printed by `signoff run signoff/couple.toml` in a clean clone (the CI
configuration; verdict SIGNOFF OPEN, every failure listed in `signoff/pending`).
The transient runs carry no device noise, so a lane run with no error proves no error rate.
The whole-lane bench is built and sets its own codes by short searches on the transistors (driver and
termination code 32, DAC code 64, delay code 13 at tt). Its one run at tt, `benches/lane.py --corner tt`
by hand (the command of `make lane`), compared 254 PRBS7 bits after a 24-UI preamble with no error, at
1.600 Gb/s from the recovered strobe, with coupled pulses of +42.3/−42.6 mV at module 8's pad and
15.5 pJ/bit (data TX 6.8, board terminations 5.8, data RX 1.05, and one eighth of the strobe's 14.3).
That run took 127 minutes of CPU, so the bench is not part of CI's configuration: its rows stand in
`signoff/pending` until its cost is cut, and no signoff run has judged them yet.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| prbs_tt, prbs: PRBS7 errors at module 8, whole transistor lane | 0 | 0 | not run | not run | `benches/lane.py`, hand run (see below) |
| prbs_bits: bits compared | >= 254 | 254 | not run | not run | `benches/lane.py`, hand run |
| rate: from the recovered strobe's period | >= 1.6 Gb/s | 1.600 | not run | not run | `benches/lane.py`, hand run |
| energy: (E_data + E_strobe / 8) / bits | <= 30 pJ/bit (stretch 20) | 15.5 | | | `benches/lane.py`, hand run |
| channel_loss: through loss at 800 MHz to coupler 8 | >= 4 dB | 4.35 | 4.50 | 4.18 | `benches/channel.sp` |
| pad_cap: pad and ESD capacitance at 800 MHz | >= 200 fF | 224 | 240 | 209 | `benches/pad.sp` |
| dac_step: largest DAC step, input-referred | <= 4 mV | 1.50 | 1.55 | 1.65 | `benches/dac.sp` |
| detect: 17 mV, 300 ps pulses missed of 12 (row at ss) | 0 | 0 | 11 | 0 | `benches/detect.sp` |
| delay_range: strobe delay line range | >= 1 UI | 1.45 | 2.08 | 1.06 | `benches/delay.sp` |

Not built yet, and listed in `signoff/pending`: the ZQ replica and comparator, the logic and its flow,
the link model (peak-distortion margin, budgets, BER estimate), the offset and strobe benches, the IBIS
file, the receiver's layout and the four planted faults. The receiver misses 17 mV pulses at the slow
corner; that row and every unmet row stand in `signoff/pending` with their reasons.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, the SG13G2 kit under
`$PDK_ROOT`, Python 3, and the `signoff` command on the path):

| command | what it does |
|---|---|
| `make lane` | builds the Python environment under `build/`, then runs the whole transistor lane at the typical corner (`CORNER=ss` or `ff` for the others) and writes `doc/plots/eye_rx_pad.png`; it takes hours of CPU at present |
| `make test` | builds everything from source, runs the project's tests, runs `signoff run signoff/couple.toml` whole and prints `signoff/pending`; `.ci/run` calls it |

The sign-off tool `signoff` is a tool the project needs; it is installed on the machine, not in this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints.

## Repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `benches/` | plain ngspice decks, the lane script, the channel netlist written by the model |
| `model/` | the channel model, corners and measurements (Python, NumPy, SciPy, scikit-rf) |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `tests/` | pytest tests, their inputs (`cases/`), planted faults (`faults/`) |
| `doc/` | datasheet, design review, design failures, plots |
