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

Every figure below comes from a schematic simulation; no block is drawn yet, and no figure comes from an
extracted layout. All are printed by `signoff run signoff/couple.toml` in a clean clone (the CI
configuration, verdict SIGNOFF OPEN with every failure listed in `signoff/pending`), from the bench named.
The lane bench `benches/lane.py` runs every block of the data path and of the strobe path on transistors
through pads, the bus model's netlist and eight loaded modules, and sets its codes by its own short
searches on the transistors (driver and termination, receiver DAC, strobe delay). It compares the 254
bits of two PRBS7 periods as three whole-lane runs side by side, each sent from 16 bits inside the
sequence before its counted window, and the windows tile both periods once. The transients carry no
device noise, so 254 bits without error prove no error rate.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| prbs_tt, prbs: PRBS7 errors at module 8, whole transistor lane | 0 | 0 | 0 | 0 | `benches/lane.py` |
| prbs_bits: bits compared | >= 254 | 254 | 254 | 254 | `benches/lane.py` |
| rate: from the recovered strobe's period | >= 1.6 Gb/s | 1.600 | 1.600 | 1.600 | `benches/lane.py` |
| energy: (E_data + E_strobe / 8) / bits | <= 30 pJ/bit (stretch 20) | 15.4 | 13.4 | 18.3 | `benches/lane.py` |
| channel_loss: through loss at 800 MHz to coupler 8 | >= 4 dB | 4.35 | 4.50 | 4.18 | `benches/channel.sp` |
| pad_cap: pad and ESD capacitance at 800 MHz | >= 200 fF | 224 | 240 | 209 | `benches/pad.sp` |
| dac_step: largest DAC step, input-referred | <= 4 mV | 1.50 | 1.55 | 1.65 | `benches/dac.sp` |
| detect: 17 mV, 300 ps pulses missed of 12 (row at ss) | 0 | 0 | 11 | 0 | `benches/detect.sp` |
| delay_range: strobe delay line range | >= 1 UI | 1.45 | 2.08 | 1.06 | `benches/delay.sp` |

Energy is judged at tt only; the ss and ff figures are printed for reference. The detect bench runs at
ss alone in CI, and its tt and ff figures come from `benches/sim tt benches/detect.sp` (and ff) outside sign-off. The prbs row names the
extracted receiver, which is not drawn yet, so its figures here are the schematic's. The lane costs
11.7 CPU s a bit at tt (11.9 s a simulated ns, about 1200 MOS devices, 50 CPU minutes for the three
runs and the code searches), 10.4 at ss and 12.9 at ff. The whole of `.ci/run` took 26 minutes on 8 cores
(185 CPU minutes), the lane's three corners running side by side.

Not built yet, and listed in `signoff/pending`: the ZQ replica and comparator, the logic and its flow,
the link model (peak-distortion margin, budgets, BER estimate), the offset and strobe benches, the IBIS
file, the receiver's layout and the four planted faults. The receiver misses 17 mV pulses at the slow
corner; that row and every unmet row stand in `signoff/pending` with their reasons.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, the SG13G2 kit under
`$PDK_ROOT`, Python 3, and the `signoff` command on the path):

| command | what it does |
|---|---|
| `make lane` | builds the Python environment under `build/`, then runs the whole transistor lane at the typical corner (`CORNER=ss` or `ff` for the others), three runs side by side on three cores, and writes `doc/plots/eye_rx_pad.png`; 17 minutes and 47 CPU minutes at tt on this machine |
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
