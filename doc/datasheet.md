# oshen-couple datasheet

The data slice carries one bit and its forwarded strobe from a controller to the buffer chip on each of
up to eight modules at 1.6 Gb/s per differential pair (UI 625 ps), in SG13G2 1.2 V CMOS. Supply is
1.2 V ±5 % and the junction temperature 0 to 100 °C. The corners of every figure are those of
`signoff/couple.limits.toml`: tt (1.2 V, 25 °C, kc 0.305, kl 0.165), ss (1.14 V, 100 °C, wcs passives,
kc 0.27, kl 0.14) and ff (1.26 V, 0 °C, bcs passives, kc 0.34, kl 0.19).

All figures below come from schematic simulations (no block is drawn yet). Each names the deck or
script that printed it; `benches/sim CORNER DECK` reruns a deck, and `make lane CORNER=tt` reruns the
lane.

## Blocks

| block | ports | function |
|---|---|---|
| `clkbuf` | ck0 ck1 ck2 ck3 ph0 ph1 ph2 ph3 vdd vss | four matched inverter chains from the 400 MHz quarter-rate phases |
| `ser84` | q0..q3 clk200 d0..d7 ck0 ck2 rstn vdd vss | 8:4 retimer; clk200 = ck0 / 2 rises on the first ck0 rise at least 60 ps after rstn goes high |
| `mux41` | dp dn q0..q3 ck0..ck3 vdd vss | 4:1 mux, dp = q_k while ck_k is high and ck_(k+1) low |
| `predrv` | gp gn dp dn vdd vss | tapered inverters, gp = not dp |
| `drv` | padp padn gp gn pd0..pd5 vdd vss | pseudo-open-drain pull-down, 4 × 240 + 300 ohm legs a side, each an NMOS with a series rppd, 6-bit binary trim gated with gp |
| `term` | pad pub0..pub5 enb vdd vss | calibrated termination to vdd, the same leg group with PMOS switches; code and enable active low, static |
| `pad` | pad vdd vss | ESD diodes and cap_cmim, at least 200 fF at 800 MHz |
| `rx_fe` | q qb inp inn cal ofp ofn vdd vss | coupled-pulse integrating receiver: AC-coupled self-biased differential amplifier with gain bit, one dynamic latch a polarity with split self-reset, SR state |
| `rx_dac` | ofp ofn c0..c6 vdd vss | 7-bit sign-magnitude current DAC into the amplifier's loads; code 64 is the centre, a higher code moves the input-referred offset positive |
| `dly_line` | out in s0..s5 vdd vss | switched-load inverter line (cap_cmim behind NMOS switches), 6-bit binary |
| `match` | out in vdd vss | the data path's copy of `dly_line` at code 0 |
| `strobe_dist` | ck in vdd vss | strobe buffer across eight bits |
| `sampler` | qr qf d ck vdd vss | flops on the rising and falling strobe edges |
| `deser` | w0..w7 clk200r qr qf ck rstn vdd vss | 2:8 deserialiser on four 200 MHz phases of a Johnson counter clocked by the strobe, keeper-free latches refreshed every word; w0..w7 are valid around clk200r's rising edge |

## Block figures

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| channel through loss to coupler 8 at 800 MHz (dB) | 4.35 | 4.50 | 4.18 | `benches/channel.sp` |
| coupled pulse at module 8 for a 150 ps edge (mV) | 33.0 | 29.8 | 35.7 | `benches/channel.sp` |
| coupled pulse at module 1 for a 150 ps edge (mV) | 38.9 | 34.6 | 42.8 | `benches/channel.sp` |
| ripple at module 8 after the pulse (mV) | 0.90 | 0.86 | 0.93 | `benches/channel.sp` |
| pad capacitance at 800 MHz, smallest over 0.8-1.2 V (fF) | 224 | 240 | 209 | `benches/pad.sp` |
| driver code / Ron at 2/3 vdd (ohm) | 32 / 49.9 | 41 / 50.2 | 25 / 49.7 | `benches/legs.sp` |
| termination code / Rtt at 2/3 vdd (ohm) | 32 / 49.7 | 41 / 50.1 | 23 / 50.3 | `benches/legs.sp` |
| Ron at 0.6 / 1.0 V (ohm) | 49.85 / 50.02 | 50.03 / 50.38 | 49.67 / 49.78 | `benches/legs.sp` |
| pad edge 20-80 % (ps) | 40 | 47 | 37 | `benches/drv_edge.sp` |
| single-ended pad swing (V) | 0.400 | 0.379 | 0.422 | `benches/drv_edge.sp` |
| transmit serial path: errors / bits | 0 / 128 | 0 / 128 | 0 / 128 | `benches/tx.sp` |
| transmit digital energy (pJ/bit) | 0.42 | 0.37 | 0.48 | `benches/tx.sp` |
| DAC largest step (mV) | 1.50 | 1.55 | 1.65 | `benches/dac.sp` |
| DAC range at codes 127 / 0 (mV) | +82 / −84 | +77 / −79 | +87 / −89 | `benches/dac.sp` |
| receiver trained code | 64 | 64 | 63 | `benches/rx_trim.sp` |
| receiver static threshold, half window (mV) | 2.7 | 3.8 | 2.2 | `benches/rx_trim.sp` |
| receiver 300 ps pulse threshold (mV) | 15-17 | 23-30 | 11-13 | `benches/detect.sp` |
| 17 mV, 300 ps pulses missed, of 12 | 0 | 11 | 0 | `benches/detect.sp` |
| receiver latency, pulse peak to q (ps) | 267 | not measured | 136 | `benches/detect.sp` |
| receiver and DAC supply current at code 64 (uA) | 1169 | 646 | 2261 | `benches/rx_op.sp` |
| smallest saturation margin in the amplifier (mV) | 31 | 24 | 13 | `benches/rx_op.sp` |
| delay line range (UI) | 1.45 | 2.08 | 1.06 | `benches/delay.sp` |
| delay line largest step, at the binary carries (ps) | 17.3 | 25.9 | 12.5 | `benches/delay.sp` |
| match against delay line at code 0 (ps) | −6.3 | −7.9 | −5.1 | `benches/delay.sp` |
| strobe rise at the samplers, 10-90 % (ps) | 80 | 108 | 61 | `benches/delay.sp` |

The receiver misses the specification's 17 mV, 300 ps pulse at ss, and its static threshold is under
the 9-11 mV design point at every corner; both stand in `signoff/pending` with the detect row. The
delay, DAC, pad and channel figures are those of the CI configuration's run; the rest come from the
decks run by hand with `benches/sim` at each corner.

## Lane

The lane bench `benches/lane.py`, run by `signoff run signoff/couple.toml` at each corner (schematic):
both pairs on transistors through pads, the bus model's netlist and eight loaded modules, with the codes
found by the bench's own searches. Modules 1-7 are terminated by kit rppd trimmed to the calibrated
resistance; module 8 and the transmitters keep their transistor legs. The 254 bits of two PRBS7 periods
run as three whole-lane transients side by side. Each is sent from 16 bits inside the sequence before
its counted window (PRBS7's 7 bits of memory and the bus's 7.2-UI echo), and the counted windows are bits
0-87, 88-175 and 176-253.

| figure | tt | ss | ff |
|---|---|---|---|
| driver and termination code | 32 / 32 | 41 / 41 | 25 / 23 |
| DAC code (both receivers), gain bit | 64, low | 64, low | 63, low |
| strobe delay code | 13 | 7 | 21 |
| PRBS7 bits compared / errors | 254 / 0 | 254 / 0 | 254 / 0 |
| rate from the recovered strobe's period (Gb/s) | 1.600 | 1.600 | 1.600 |
| coupled pulse peaks at module 8's pad (mV) | +43.2 / −43.4 | +35.9 / −36.1 | +50.8 / −51.2 |
| lane energy, (E_data + E_strobe / 8) / bits (pJ/bit) | 15.44 | 13.42 | 18.33 |
| CPU s a bit, code searches included | 11.7 | 10.4 | 12.9 |

The energy at tt divides into the data transmitter with its clock buffers and near-end termination
(6.8 pJ/bit), the data pair's board termination (5.8), the data receive path at module 8 (1.01), and one
eighth of the strobe's transmitter, board termination and receive path (14.3). A transient carries no
device noise, so 254 bits without error prove no error rate. The eye of the differential pad voltage
at tt is `doc/plots/eye_rx_pad.png`, written by `make lane`.

The lane runs with KLU and with charge and convergence tolerances looser than ngspice's defaults
(`chgtol=1e-13 abstol=1e-10 vntol=1e-5`). Over the first 12 ns at tt, module 8's pad peaks lie within
0.6 mV and the recovered strobe's edges within 10 ps of a run at `reltol=1e-4 chgtol=1e-15`; with the
defaults the same comparison gives 0.3 mV and 4 ps. These comparisons, and the 0.22 mV that the
resistor terminations of modules 1-7 move module 8's pad, come from hand runs of the first 12 ns of the
tt lane deck with the first deserialiser (schematic); those one-off decks are not kept in the repository.
