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
| `dly_line` | out in s0..s5 vdd vss | switched-load inverter line (cap_cmim behind transmission gates with keepers), 6-bit binary, monotonic over all 64 codes at ss, ff and ff_hot_bcs (`benches/dly_sweep.sp`) |
| `match` | out in vdd vss | the data path's copy of `dly_line` at code 0 |
| `strobe_dist` | ck ckf in vdd vss | four-stage strobe buffer driving an eight-segment RC ladder of metal3 wire across eight bits; ck is the nearest bit's tap, ckf the farthest's |
| `sampler` | qr qf d ck vdd vss | transmission-gate flops on the rising and falling strobe edges; both clock phases switch together (an always-on pass gate matches the second inverter) |
| `deser` | w0..w7 clk200r qr qf ck rstn vdd vss | 2:8 deserialiser on four 200 MHz phases of a Johnson counter clocked by the strobe, keeper-free latches refreshed every word, each with a reset device that gives q a DC path; w0..w7 are valid around clk200r's rising edge |
| `speed_ring` | osc en vdd vss | NAND and six inverters, then a divide-by-8 of three static toggle flops; the divided output's rising edges, counted by the logic over 64 clk100 cycles, set the gain bit |

## Block figures

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| channel through loss to coupler 8 at 800 MHz (dB) | 4.26 | 4.37 | 4.17 | `benches/channel.sp` |
| coupled pulse at module 8 for a 150 ps edge (mV) | 40.1 | 36.7 | 42.8 | `benches/channel.sp` |
| coupled pulse at module 8 for a 40 ps / 240 ps edge (mV) | 53.4 / 30.5 | 49.5 / 27.7 | 56.2 / 32.8 | `benches/channel.sp` |
| coupled pulse at module 1 for a 150 ps edge (mV) | 47.6 | 42.9 | 51.7 | `benches/channel.sp` |
| ripple at module 8 after the pulse, 150 ps / 40 ps edge (mV) | 1.75 / 2.12 | 1.52 / 1.83 | 1.98 / 2.39 | `benches/channel.sp` |
| ripple at module 1, 40 ps edge (mV) | 3.53 | 3.11 | 3.93 | `benches/channel.sp` |
| reflection at a coupler's interface | −0.165 | −0.149 | −0.181 | `model/channel.py` |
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
| receiver trained code, window's middle rounded down as the logic does | 63 | 63 | 63 | `benches/strobe.py` (`benches/rx_trim.sp`) |
| receiver static threshold, half window (mV) | 2.74 | 3.84 | 2.24 | `benches/rx_trim.sp` |
| receiver 300 ps pulse threshold (mV) | 15.4 | 28.2 | 8.5 | `benches/detect.sp` |
| 17 mV, 300 ps pulses missed / added, of 12 | 0 / 0 | 8 / 1 | 0 / 0 | `benches/detect.sp` |
| receiver latency, pulse peak to q (ps) | 343 | not measured | 132 | `benches/detect.sp` |
| receiver and DAC supply current at code 64 (uA) | 1169 | 646 | 2261 | `benches/rx_op.sp` |
| smallest saturation margin in the amplifier (mV) | 31 | 24 | 13 | `benches/rx_op.sp` |
| speed ring, divided rising edges in 640 ns (ring MHz) | 164 (2054) | 116 (1456) | 225 (2816) | `benches/speed_ring.sp` |
| delay line range (UI) | 1.540 | 2.318 | 1.048 | `benches/delay.sp` |
| delay line largest step (ps) | 15.9 | 25.3 | 11.4 | `benches/delay.sp` |
| match against delay line at code 0 (ps) | −5.9 | −7.5 | −4.8 | `benches/dly_load.sp` |
| strobe rise at the nearest / farthest sampler, 10-90 % (ps) | 40.1 / 40.7 | 54.2 / 54.7 | 31.2 / 31.8 | `benches/dly_load.sp` |
| delay through `strobe_dist` (ps) | 143.8 | 199.2 | 106.9 | `benches/dly_load.sp` |
| sampler aperture, 10 % clock-to-output push-out (ps) | 33.8 | 44.7 | 24.6 | `benches/model.py` |

The receiver misses the specification's 17 mV, 300 ps pulse at ss, and its static threshold is under
the 9-11 mV design point at every corner; both stand in `signoff/pending` with the detect row. The
delay, DAC, pad and channel figures, the trained codes and the detect figures at ss are those of the CI
run named in the README; the rest come from the decks run with `benches/sim` at each corner outside
sign-off. The detect bench's threshold search resolves 0.4 mV at ss and tt (each polarity's threshold
too: 18.2 / 28.2 mV at ss, 6.6 / 15.4 mV at tt); the tt figures are from a hand run before its trained
code was rounded down as the logic rounds it, and the ff threshold is from the earlier three-step search.
The channel's through and coupled gain against frequency at the three corners is
`doc/plots/channel_loss.png`, drawn by `make plots` from the channel model alone (`python -m
model.channel --plot`, with 200 fF pads and rppd terminations).

### Receiver alone

`benches/receiver.sp` holds one receiver with its DAC on module pads and finds its own trained code with
the logic's window search, each probe starting from the operating point at its code. `make receiver`
runs it at the three locked and two crossed corners. The figures below are from one hand run of `make
receiver` on commit 3a2eb11 (schematic, 99-103 CPU s a corner). Thresholds and steps are input-referred
and differential, for 300 ps half-sines; the static threshold is the quiet-line window's half-width on
each side of the trained code, in DAC steps read at the amplifier's output. The run fails at ss and
ss_cold, where a 17 mV pulse of one or both polarities leaves the state unchanged, so their latency is
not measured.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| quiet-line window, trained code | 63-64, 63 | 63-65, 64 | 62-64, 63 | 64-65, 64 | 60-62, 61 |
| 300 ps gain to the amplifier's output | 5.24 | 4.26 | 5.73 | 3.88 | 4.58 |
| DAC step (mV) | 2.04 | 2.18 | 1.97 | 3.17 | 1.56 |
| static threshold, + / − (mV) | 3.05 / 1.02 | 3.28 / 3.28 | 2.96 / 2.96 | 4.75 / 1.58 | 2.34 / 2.34 |
| 300 ps threshold, isolated, + / − (mV) | 10.6 / 5.3 | 9.6 / 19.1 | 5.6 / 7.2 | 23.1 / 16.2 | 7.4 / 8.2 |
| latency from the peak at 17 mV, + / − (ps) | 208 / 171 | 304 / not measured | 91 / 117 | not measured | 135 / 165 |
| 300 ps threshold one UI after an opposite 17 mV pulse, + / − (mV) | 12.2 / 9.8 | 13.0 / 26.3 | 6.1 / 7.7 | 26.0 / 30.0 | 8.2 / 10.1 |
| loss one UI after an opposite pulse, + / − (mV) | 1.6 / 4.5 | 3.5 / 7.2 | 0.5 / 0.5 | 2.9 / 13.8 | 0.8 / 1.9 |
| firings on a 64 mV, 400 ps pulse, + / − | 1 / 1 | 1 / 1 | 2 / 1 | 1 / 2 | 1 / 1 |
| wander at the amplifier's output 7 UI after a 45 mV pulse (mV) | −0.33 | −0.33 | −0.35 | −0.57 | −0.25 |

Against the rebuilt receiver's design figures (300 ps threshold 9-11 mV, static threshold within 25 % of
it, latency at most 250 ps at ss and ss_cold, at most 2 mV lost one UI after an opposite pulse, one
firing on a wide pulse) the landed receiver misses at every corner: its static threshold is a tenth to a
half of its pulse threshold, its negative pulses need 19 mV at ss, and it fires twice on a wide pulse at
ff and ss_cold. Peaks of the internal nodes for a 17 mV positive pulse, and their time from the input's
peak, in the same run:

| node (17 mV positive pulse) | ss, peak (mV) / time (ps) | ss_cold, peak (mV) / time (ps) |
|---|---|---|
| input gates, gp − gn | 15.9 / 3.5 | 15.9 / 3.5 |
| amplifier output, ofp − ofn | 70.7 / 97.5 | 63.8 / 114 |
| gain stage, g − gr | −136 / 173 | −112 / 213 |
| positive threshold inverter, pa | 688 / 119 | 481 / 183 |
| positive latch, xp | −1187 / 221 | −98 / 440 |
| state, q | 1331 / 315 | −3 / 349 |

## Calibration

`zq_rep` copies the legs of `drv` and `term` (the same leg subcircuits, not resized copies) and is
trimmed at the pad's low level, 2/3 vdd. Two termination units are first set against the external
240 ohm resistor to vss, then one driver unit against two copies of the calibrated termination. `zq_cmp`
is a clocked comparator (decision on clk100's falling edge) against 2/3 vdd from three equal rppd units.
Its inputs can be swapped, and the logic searches each code twice, once in each swap setting, and keeps
the mean, which cancels the comparator's offset. The replica draws 6.7 mA while `en` is high and is off
otherwise; the reference divider draws 40 uA.

| block | ports | function |
|---|---|---|
| `zq_rep` | rep zq mid pu0..pu5 pd0..pd5 phase en vdd vss | replica legs; `rep` is `zq` in the pull-up phase and `mid` in the pull-down phase |
| `zq_cmp` | out ref inp swap clk vdd vss | StrongARM comparator with an SR output; out = 1 when inp is above ref in either swap setting |

| figure | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| termination / driver code | 31 / 31 | 41 / 41 | 23 / 24 | 26 / 25 | 38 / 40 | `benches/zq.py` |
| Rtt at 2/3 vdd (ohm) | 50.44 | 50.08 | 50.29 | 50.66 | 49.98 | `benches/zq.py` |
| Ron at 2/3 vdd (ohm) | 50.65 | 50.15 | 50.51 | 51.01 | 50.21 | `benches/zq.py` |
| Ron at 0.6 / 1.0 V (ohm) | 50.57 / 50.74 | 50.03 / 50.38 | 50.45 / 50.55 | 50.84 / 51.32 | 50.15 / 50.30 | `benches/zq.py` |
| comparator offset (mV) | −0.07 | 1.5 | −0.08 | | | `benches/zq.py` |
| CPU s of the bench | 29 | 30 | 32 | 29 | 24 | `benches/zq.py` |

The codes come from `rtl/zq_ctrl.sv` run in Icarus on a table of the comparator's decisions, which the
bench takes from the replica and comparator on transistors at the same corner; the legs are then
measured on transistors at those codes. The search keeps the last code on the weak side, so the trimmed
resistance sits up to one step (1-2.4 %) above 50 ohm. A resistor that no code can meet ends in `zq_err`
with the last good code kept. Figures of the tt, ss and ff columns come from `signoff sim` of the `zq`
bench; the crossed-corner columns from `benches/zq.py --corner NAME` outside sign-off (schematic).

The gain bit `cal` lowers the receiver's gain on fast silicon: 5.2 kohm of rppd across the amplifier's
output, switched at the mirror node. The logic sets it from the speed ring's count (divided by 8, rising
edges over 64 clk100 cycles) against SPEED_THR. Its reset value, 256, lies above the ff count (225), so
every specified corner keeps cal 0: with cal 1 at ff the 300 ps threshold would rise from 7.9 to 10.5 mV,
into the 9-11 mV design point, but the lane at ff then fails (14 errors in 254 bits, bits one UI after an
opposite edge; hand runs of `benches/lane.py` at the logic's codes, cal 0 and 1). The register lets
software set it. Figures from hand runs of `benches/gain_bit.sp` and `benches/speed_ring.sp`
(schematic), outside sign-off:

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| amplifier gain at 1 GHz, cal 0 / 1 | 6.01 / 4.53 | 4.93 / 3.79 | 6.38 / 4.93 | 4.47 / 3.52 | 5.28 / 4.25 |
| 300 ps pulse threshold, cal 0 / 1 (mV) | 15.4 / 19.5 | 33.8 / 37.1 | 7.9 / 10.5 | above 96 / 63.8 | 10.1 / 11.6 |
| static threshold, half window, cal 0 / 1 (mV) | 2.74 / 3.41 | 3.84 / 5.60 | 2.24 / 2.98 | 6.40 / 7.80 | 2.42 / 3.08 |
| divided ring count in 640 ns; cal set | 164; 0 | 116; 0 | 225; 0 | 118; 0 | 181; 0 |

## Logic

`rtl/couple_top.sv` runs on a 100 MHz core clock (clk100) with 16-bit words for each of the eight data
bits. `clk200` (exactly twice clk100, edge-aligned) clocks the 16:8 transmit gear into `ser84`;
`rx_clk200` comes from the strobe's divider and is only mesochronous, so received words cross into
clk100 through a 4-deep Gray-pointer FIFO whose write side resets asynchronously. Every other flop
resets synchronously on `rst_ni`. `rst_ni` reaches the transmit gear's clk200 registers as a related
path with a multicycle of 2 (`flow/couple_top.sdc`), so they may leave or enter reset one clk200 cycle
late; they reset to the values that their inputs hold while the clk100 side is in reset, which makes
that harmless. `tests/test_reset_path.py` runs `tb/gear_reset_test.sv` in Icarus on two copies of
`rtl/tx_gear.sv`, one taking `rst_ni` one clk200 cycle late at its clk200 registers: over six resets
and 470 clk200 cycles after the releases both send the same bytes and the on-time copy sends each word
low byte first (4005 bytes checked); each of the five later assertions leaves one differing byte while
`rst_ni` is low. Two planted bugs applied to a copy, a clk200 reset value off the inputs' and the
bytes in the wrong order, each fail it. The routed netlist was not simulated.

| port | direction | clock | function |
|---|---|---|---|
| `clk100_i`, `rst_ni` | in | | core clock, synchronous reset |
| `clk200_i` | in | | serialiser clock, 2 × clk100 |
| `rx_clk200_i` | in | | received strobe ÷ 4 |
| `tx_word_i[7:0][15:0]`, `rx_word_o[7:0][15:0]`, `rx_valid_o` | in / out | clk100 | core words |
| `maint_req_i`, `burst_req_o` | in / out | clk100 | start of a known burst, request for one |
| `busy_o`, `trained_o`, `zq_err_o`, `strobe_err_o`, `train_err_o`, `strobe_slip_o` | out | clk100 | status |
| `psel_i` … `pslverr_o` | | clk100 | APB3 register block, 8-bit address |
| `tx_d8_o[8:0][7:0]` | out | clk200 | serialiser words; word 8 is the strobe, 0x55 while it runs |
| `rx_w8_i[7:0][7:0]` | in | rx_clk200 | deserialiser words |
| `rx_q_i[8:0]` | in | none | receivers' held states, synchronised inside |
| `drv_pd_o[5:0]`, `term_pu_o[5:0]` | out | clk100 | driver and termination codes, active high (a larger code turns more legs on), also the replica's; `term` takes the complement of `term_pu_o` (one inverter a bit), `drv` takes `drv_pd_o` as it is |
| `dac_o[8:0][6:0]`, `dly_o[5:0]`, `cal_o` | out | clk100 | receiver DACs (8 is the strobe's), strobe delay, gain bit |
| `zq_cmp_i`, `zq_swap_o`, `zq_phase_pd_o` | in / out | clk100 | ZQ comparator and replica control |
| `spd_en_o`, `spd_osc_i` | out / in | | speed ring enable and output |

Training runs in this order, each step bounded by a watchdog and ending in a flag (cycles taken from a
hand run of the logic's cases on tt figures, 2026-12-21):

| step | bound (cycles) | taken | on failure |
|---|---|---|---|
| ZQ, pull-up then pull-down, two searches each | 512 | 193 | `zq_err`, last good code kept |
| gain bit from the speed ring count over 64 cycles | 128 | about 90 | |
| offset of all nine receivers, quiet line, no strobe | 621 | | `train_err` |
| strobe present: FIFO write pointer advances 64 in 256 cycles | 304 | | `strobe_err` |
| strobe centring: coarse steps of 4 codes and code 63, then both edges by binary search | 1936 | | `train_err` |
| pattern pass on each DAC inside its quiet-line window, then centring again | 2568 | | `train_err` |
| whole training | 8093 | 3164-3354 | |

A step of the strobe divider's Gray state seen in clk100 only raises a suspicion (`burst_req`); the
words are realigned when the next known burst confirms a two-bit shift (`strobe_slip`; counted modulo 8,
since the slip can also move the 8:16 pairing by one word), and the reference state is recorded again
after every delay-code change.

A DAC code outside its receiver's quiet-line window fires the latch with no pulse, so the pattern pass
searches only inside the window that offset training found: the last forced code at each end counts as
failing and is never probed, and each receiver keeps the middle of the codes that both hold a quiet line
and pass the training frames. The strobe receiver follows the same rule. In a retrain each DAC code moves
at most two codes (3.7 mV at tt) from its code before the burst; if that leaves a code outside its new
window, the receiver takes the window's middle and `train_err` is set.

### Interface requirements

The receivers can't be retrained on live traffic, which carries no known pattern, so the controller
must give the slice known bursts:

- Training: a parked line with no strobe for the ZQ, gain-bit and offset steps (up to 1261 cycles), the
  strobe alone (up to 304 cycles), then frames until `trained` rises (up to 8816 cycles).
- Maintenance: every 100 ms, and whenever `burst_req` rises, an idle window of 10 240 cycles with
  `maint_req` pulsed at its start, holding in order: frames, a parked line with no strobe (up to 621
  cycles, where the receivers' quiet-line windows are found again, since they move 2-2.5 codes from 25 to
  100 C), the strobe alone (up to 304 cycles), then frames. A retrain takes at most 9829 cycles.
- A frame is 16 words a bit: two words of zeros, then 14 words of PRBS7 (x^7 + x^6 + 1) from the bit's
  seed (bits 0-7: 7F 71 63 55 47 79 6B 5D), bit 0 first on the line.

### Registers

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | W, bit 2 RW | 0 | [0] train, [1] retrain (write 1, read 0), [2] PRBS7 test mode |
| 0x04 | STATUS | RO, bit 5 W1C | 0 | [0] busy [1] trained [2] zq_err [3] strobe_err [4] train_err [5] strobe_slip [6] slip_suspect [7] cal [8] burst_req [15:12] step |
| 0x08 | STEP_ERR | RO | 0 | bit n: step n ended in error; bit 15: burst overrun |
| 0x0C | ZQ | RO | 0x2020 | [5:0] term_pu, [13:8] drv_pd |
| 0x10 | DELAY | RO | 0 | [5:0] strobe delay code |
| 0x14 | SPEED | RO | 0 | [11:0] ring count |
| 0x18 | SPEED_THR | RW | 256 | [11:0] count from which cal is set (divided ring edges in 640 ns; above ff's 225, so cal stays 0 at every specified corner) |
| 0x1C | ALIGN | RO | 0 | 4 bits of word alignment per data bit |
| 0x20 + 4r | DAC0-DAC8 | RO | 64 | [6:0] DAC code; r = 8 is the strobe |
| 0x60 + 4b | ERR0-ERR7 | RO | 0 | [15:0] PRBS7 test-mode errors, saturating |
| 0x80 | FORCE_ZQ | RW | 0 | [31] enable, [13:8] pd, [5:0] pu |
| 0x84 | FORCE_DLY | RW | 0 | [31] enable, [5:0] |
| 0x88 | FORCE_CAL | RW | 0 | [31] enable, [0] |
| 0x8C | FRAMES | RO, a write clears ERR and FRAMES | 0 | [15:0] frames checked |
| 0xA0 + 4r | FORCE_DAC0-8 | RW | 0 | [31] enable, [6:0] |

`pready` is always 1 and `pslverr` always 0.

### Modes

| mode | entered by | what runs | left by |
|---|---|---|---|
| reset | `rst_ni` low | every flop at its reset value; codes at their reset values (ZQ 32 / 32, DACs 64, delay 0, cal 0) | `rst_ni` high |
| idle, untrained | reset ends | the word paths run at the reset codes; `trained` low | CTRL[0] |
| training | CTRL[0] = 1 | ZQ, gain bit, offset on a quiet line, strobe present, strobe centring, pattern pass on the DACs, strobe centring again, a confirming frame that commits the word alignment (`rtl/train_seq.sv`), on the known bursts above; `busy` high | `trained`, or `train_err` with the failing step in STEP_ERR |
| traffic | training done | 16-bit words each way at clk100, the slip detector watching the strobe | a known burst, or reset |
| maintenance retrain | `maint_req` or CTRL[1] at the start of a known burst, asked for by `burst_req` every 100 ms or on a slip suspicion | a frame at the present codes that confirms or clears a slip, then the training from the offset step on, each DAC code moved at most two codes by the pattern pass | the steps' end, `trained` high again |
| PRBS7 test | CTRL[2] = 1 | each bit's checker counts errors of the PRBS7 frames into ERR0-ERR7 and FRAMES | CTRL[2] = 0; a write to FRAMES clears the counts |
| forced codes | FORCE_ZQ, FORCE_DLY, FORCE_CAL, FORCE_DACr with bit 31 | the forced code drives its block in place of the trained one | bit 31 cleared |

These are the modes of `rtl/`. The logic bench's cases (below) run each on the model: corner_tt trains, carries
traffic and runs the PRBS7 test mode, clean and with one bit's DAC forced to its end (errors on that bit
alone), drift_retrain and warm_retrain_tt the retrain, and register_force forces and releases every code.

### Logic bench

`benches/logic.py` (signoff bench `logic`, no corners) first makes the model's figures itself: the
link model's block runs at tt on the cells' netlist and header that signoff gives the bench, and the
receiver's quiet-line sweeps at 100 °C for the warm case. It then runs the cocotb bench
`tb/test_couple.py` in Icarus 13 with the loops closed around the model's bit-level lane
(`model/bitlane.py`) at those figures, and the reset test `tb/reset_test.sv`, which drives X on every
input but the clocks and the reset until reset ends and counts unknown outputs after it. No figure
comes from a committed file; a missing one fails the bench. Every case that trains checks the ZQ codes
against the model replica's crossing of 2/3 vdd (within one code) and `zq_err` low. The training at ss
and ff is checked in the lane bench, which trains the logic on the model of its own corner
(`tb/train.py`): the same ZQ check, every DAC code inside its quiet-line window, and 20 480 bits of PRBS7
core traffic without error, or the lane fails.

| case | result |
|---|---|
| corner_tt | trains in 4514 cycles, every code inside the model's quiet-line window, 0 errors in 20 480 PRBS7 bits |
| zq_unmeetable (200 or 300 ohm, then 20 ohm) | calibrated against the meetable resistor whose code lies farther from the reset code (300 ohm, pull-up code 17), then `zq_err`, the pull-up code 17 kept and the pull-down trimmed again at it |
| no_strobe | `strobe_err` after 1154 cycles, no other error |
| strobe_slip (one strobe pulse dropped) | suspicion, burst, two-bit shift confirmed, realigned, 0 errors after |
| drift_retrain (150 ps after training) | the maintenance retrain moves the delay code from 12 to 41, 0 errors after |
| warm_retrain_tt (offsets drift in three steps by the quiet-line window's move from 25 to 100 °C, from the bench's own sweeps) | each retrain moves every DAC code by at most one, every code stays in its window, 0 errors in 20 480 bits after each |
| slow_delay_steps (26 ps a code, the slow corner's largest step, on the tt receiver) | trains, 0 errors |
| offset_near_end (−107 mV) | that bit trains at code 119, 0 errors |
| exact_2x_clocks | trains, 0 errors |
| offsets_beyond_threshold (data and strobe) | trains, 0 errors |
| register_force | every reset value, every code forced and released |

The 100 ms maintenance timer itself is not simulated (10^7 cycles); the suspicion path that raises
`burst_req` is. `tests/test_logic_faults.py` applies `tests/faults/zq_stuck_code.patch`, a ZQ state
machine that keeps its first code, to a copy of the logic and runs the case `zq_unmeetable` on test
figures (`tests/cases/logic_figures`): the case fails there and passes on the logic as it is.

## Link model

`model/link.py` builds the link model at one corner from that corner's own block runs: the driver's
edge and swing (transistor driver into the calibrated termination), the channel's response at each
module (scikit-rf on the bus model), the receiver's pulse and quiet-line thresholds, latency against
overdrive and dead time after firing (the receiver and its DAC on pulses of module 8's shape), its extra
latency on a pulse one UI after it fired (a toggling run, as the strobe's every pulse), the DAC's
step, the delay line's steps and the sampler's aperture and decision time, the speed ring's count, and the receiver's
input noise from an ngspice `.noise` run. From these it gives module 8's pulse response, the
peak-distortion margin under the rule that consecutive edges alternate, the voltage and timing budget, a
BER estimate, and the figures of the bit-level lane (`model/bitlane.py`) on which the logic's bench
trains. It also runs the receiver with the gain bit set (cal 1), 20 mismatch samples of the receiver
for its raw offset, and the ZQ comparator's search for its offset, so that no figure is typed in. The
pads and module loads come from one `.ac` of the cells at the corner: a module pad carries its pad
cell, its termination legs at the trained code and the receiver's input, and every module is loaded
as module 8; the controller's pads carry their pad, termination and driver cells. The receiver's own
runs drive the real pad and termination cells through 50 ohm, with each source shaped so that the pads
carry the wanted pulse. Every
figure below is the model's, from the model bench of the CI run named in the README (schematic block
runs).

| figure | tt | ss | ff |
|---|---|---|---|
| pulse peak at module 8's pad (mV) | 51.3 | 43.6 | 59.1 |
| worst PRBS7 pulse peak after peak distortion (mV) | 47.0 | 38.3 | 55.5 |
| PRBS7 pulse-peak margin over the pulse threshold, `pda_margin_mv` (mV) | 39.4 | 28.6 | 49.9 |
| ripple between pulses (mV) | 1.47 | 1.24 | 1.65 |
| receiver pulse / quiet-line threshold, pad-referred (mV) | 9.23 / 4.76 | 12.6 / 9.60 | 6.35 / 3.56 |
| the same with the gain bit set, cal 1 (mV) | 10.5 / 6.03 | 18.1 / 7.99 | 6.47 / 4.19 |
| DAC step, pad-referred, cal 0 / cal 1 (mV) | 1.91 / 1.72 | 2.40 / 1.78 | 1.78 / 1.68 |
| receivers' raw offset, 20 mismatch samples (mV rms) | 8.66 | 9.68 | 9.56 |
| ZQ comparator's offset (mV) | −0.07 | +1.50 | −0.08 |
| input noise (mV rms) / jitter (ps rms) | 0.29 / 1.6 | 0.39 / 2.2 | 0.25 / 1.6 |
| sampler aperture / decision after its clock pin's edge (ps) | 33.8 / 29.1 | 44.7 / 40.8 | 24.6 / 20.9 |
| receiver's extra latency one UI after a firing, positive / negative pulse (ps) | 39.6 / 33.8 | 46.0 / 122.8 | 32.6 / 23.9 |
| amplifier dead time, alternating pulses / latch re-arm, same polarity (ps) | 469 / 938 | 625 / 1250 | 313 / 625 |
| pad cell / module pad's whole load at 800 MHz (fF) | 227 / 529 | 244 / 487 | 212 / 546 |
| voltage margin, code at the quiet-line middle / between the pulse thresholds (mV) | +1.10 / −2.14 | +5.69 / +5.03 | −0.82 / −2.16 |
| log10 BER estimate, quiet-line middle | −37.6 | −104.8 | −9.9 |
| timing margin (UI) | 0.305 | 0.190 | 0.344 |
| block runs (CPU s) | 374 | 375 | 396 |

The voltage margins subtract half a DAC step and 7 sigma of the stated noise; the BER estimate counts a
missed strobe pulse as a burst of 16 000 bits until the logic realigns. The logic's pattern pass keeps
each code inside its quiet-line window and takes its middle, and the model's margin and BER follow that
rule; a code centred between the pulse thresholds instead lies 3-4 mV from the window's middle at tt and
ff, outside that narrow window, where the estimate is a BER of 0.5. The raw offset comes
from the offset bench's circuit on the kit's mismatch models, seeds 1-20, read by one ramp a sample; on the
same seeds at tt it agrees with `benches/offset.sp` to 1.6 % in its standard deviation (4.55 against 4.48
DAC codes). The margin scan at tt (`doc/plots/margin_scan.png`) and a training trace of the logic on the
tt figures (`doc/plots/training_trace.png`) are the logic bench's, from its own block runs in the CI run
named in their titles; `make plots` copies them.

The model was also run once at the crossed corners, outside sign-off (`python -m model.link --corner C`,
schematic block runs, before `strobe_dist` became a ladder and the logic's pattern pass moved inside the
quiet-line window). At ss_cold and ss_cold_wcs it stops, because the receiver there does not take
alternating pulses one UI apart (a negative pulse after a positive one changes the state 560 ps after its
peak); the columns below for those two corners were read from the same runs with that check set aside.

| figure | ss_cold | ss_cold_wcs | ff_hot | ff_hot_bcs |
|---|---|---|---|---|
| PRBS7 pulse-peak margin (mV) | 22.8 | 23.1 | 42.8 | 44.3 |
| pulse / quiet-line threshold (mV) | 18.4 / 14.5 | 19.1 / 14.5 | 8.1 / 4.1 | 6.8 / 3.2 |
| voltage margin, quiet-line middle / between the pulse thresholds (mV) | 10.1 / 7.6 | 10.0 / 7.6 | −1.2 / −3.5 | 0.1 / −1.6 |
| log10 BER estimate, quiet-line middle / between the pulse thresholds | −229 / −150 | −241 / −155 | −6.9 / −0.3 | −13.5 / −1.7 |
| DAC step (mV) | 3.21 | 3.22 | 1.63 | 1.58 |
| quiet-line window (codes) | 59-68 | 59-68 | 59-64 | 59-63 |
| receivers' raw offset / ZQ comparator's offset (mV) | 10.03 / −0.06 | 10.13 / −0.06 | 11.00 / −0.06 | 10.66 / −0.08 |

## Offset and strobe timing

`benches/offset.sp` holds one receiver with its DAC, pad and termination. In one ngspice run a sample
is trimmed by the logic's own search on a quiet line (`rtl/offset_train.sv`: the codes from each end of
the DAC's range where the held state stops being forced, and their middle, rounded down), and its
residual offset is then measured at the input pins as the centre of the dead band: the smallest positive
and negative steps that flip the held state, found by binary search to 0.125 mV. Each step is set up by a
±40 mV pulse pair of zero net area. The raw offset is taken from the trained code and the sample's own
DAC step, so it is approximate for large offsets.

| figure | tt, 20 mismatch samples | ss | ff |
|---|---|---|---|
| residual offset after training (mV) | −1.93 to +0.56 (mean −0.57, sd 0.72) | −0.76 | +0.12 |
| raw offset before training (mV) | −11.6 to +24.3 (sd 7.5) | +0.19 | +1.04 |
| trained code | 50-72 | 64 | 63 |

The tt samples are seeds 1 to 20 of the kit's mismatch libraries, run outside sign-off with the header of
`model/corners.py` (the same seeds that sign-off uses, whose first three samples gave the same figures);
ss and ff are the schematic without mismatch.

`benches/strobe.py` takes the driver and termination codes from the logic's ZQ search on the transistor
replica (`benches/zq.py`), as the lane does, runs the driver once through the bus netlist at those codes,
then drives the data and strobe receivers at module 8 with those pulses by superposition, through
`match`, `dly_line`, `strobe_dist` and the samplers of the nearest and the farthest of the eight bits, at
the two ends of `strobe_dist`'s wire (the other six samplers as one six-fold copy on the far tap). One
data receiver and match feed both samplers, since the bits' data paths are identical copies; the match
then drives two samplers, which delays the data by 7-9 ps, on the pessimistic side for the early edge.
Both receivers take one DAC code, which is not the lane's: the middle, rounded down as the logic rounds
it, of the quiet-line window that `benches/rx_trim.sp` finds on one transistor receiver with the logic's
offset rule (a binary search from each end of the DAC, each probe after the opposite end's code; it holds
a code 2.2 ns where the logic waits 190 ns, on a 50 ohm source and resistor termination, with the gain
bit at 0). A probe of a delay code counts 22 PRBS7 bits that hold the pattern's densest toggling and its
longest runs, and it passes only when both bits take every counted bit right, as the logic passes a code
only when all eight do. Several codes share one transient: each code has its own delay line, `strobe_dist`
and samplers behind the one pair of receivers and match, the first code's on the receivers' own outputs
and each other code's on ideal copies of them that carry one path's load. The coarse scan's codes (every
fourth code and code 63, as the logic scans) run as one such transient a job, then every code inside
the scan steps that hold a window's edge in one more; a trained code or a bit's walk outside those takes
a transient of its own. At tt every one of the 33
codes that one-code probes had judged passed or failed alike in the shared transients; their sampling
instants came 3.7-7.5 ps earlier, the first code's on the real nodes as much as the copies', from the
finer time step of a longer circuit (hand runs at tt, schematic). The trained code comes from the logic
itself: `rtl/strobe_centre.sv` runs in Icarus (`tb/strobe_centre_tb.sv`) on the probes' results, started
again each time it asks for a code not probed yet. Each
bit's margin is the distance from its strobe delay to the nearer edge of its own passing window; a window
cut off by an end of the code range counts that side only when the other side has no failing edge. The
row's margin is the worse bit's.

| figure | tt | ss | ff |
|---|---|---|---|
| driver / termination code, from the logic's ZQ search | 31 / 31 | 41 / 41 | 24 / 23 |
| DAC code (window of unforced codes) | 63 (62-65) | 63 (61-66) | 63 (62-64) |
| trained delay code, `rtl/strobe_centre.sv` on the probes | 47 | 28 | 19 |
| passing window, nearest / farthest bit (codes) | 31-63 / 30-63 | 17-39 / 17-39 | 0-40 / 0-39 |
| early / late margin, nearest bit (UI) | 0.394 / 0.383 | 0.402 / 0.398 | 0.325 / 0.331 |
| early / late margin, farthest bit (UI) | 0.419 / 0.383 | 0.402 / 0.398 | 0.325 / 0.316 |
| strobe-to-data margin, worse bit (UI) | 0.394 | 0.398 | 0.316 |
| far tap behind the near tap (ps) | 2.4 | 2.7 | 2.1 |
| delay codes probed / CPU s | 24 / 981 | 32 / 966 | 25 / 1167 |

The far tap lags the near one by 2-3 ps against a delay step of 10-23 ps, so the two bits' windows differ
by one code at most (0.025 UI of early margin at tt). The counted bits meet each data edge with one strobe
polarity only, which can overstate the margin (`strobe_pairing` in `signoff/pending`). Code 0 already samples inside the eye at ff, because `match` carries neither
`strobe_dist`'s delay nor the strobe receiver's share of latency, so the window is cut by code 0 there;
at tt codes 0-20 pass too, one UI before the kept window. The scan at tt is
`doc/plots/strobe_scan_tt.png`. Every figure in this section is the `strobe` bench's in the CI run named
in the README (schematic and RTL).

## IBIS

`make ibis` writes `build/ibis/oshen_couple.ibs` (IBIS 5.0), with the controller's driver pair and the
module buffer's receiver pair as two components, typ, min and max from tt, ss and ff. The tables come
from ngspice runs of the transistor cells at the driver and termination codes nearest 50 ohm at each
corner (`benches/ibis_dc.sp`, `benches/ibis_vt.sp`). The driver is written as Model_type Open_sink with
one switched table, [Pulldown]: the calibrated near-end termination stays on while the controller writes,
so it is part of [POWER Clamp] rather than a pull-up that would switch off with the low state. The
waveforms go into 50 ohm to vdd and to vss. The receiver is an Input model whose C_comp holds the pad,
its termination and the 40 fF input estimate that the channel decks use. No package is modelled, and the
receiver's vdiff is the specified 17 mV sensitivity, not a measurement.

The `ibis` bench (`benches/ibis.py`) writes one corner's file, reads it back, and simulates what it read
as ngspice B-sources on the bus (`benches/ibis_channel.sp`): the pull-down's switching coefficient for
each edge is solved from the waveform into 50 ohm to vdd with C_comp taken out, and the receiver's model
loads all 16 module pads. The same channel with the transistor cells (`benches/strobe_channel.sp`) is the
reference. One `make ibis` run on 2026-12-21 (schematic) gave

| figure | tt | ss | ff |
|---|---|---|---|
| driver / termination code | 32 / 32 | 41 / 41 | 25 / 23 |
| pulse at module 8, transistors, rise / fall (mV) | 51.26 / −51.24 | 43.43 / −43.40 | 59.80 / −59.79 |
| pulse at module 8, IBIS, rise / fall (mV) | 51.82 / −51.73 | 43.69 / −43.67 | 60.50 / −60.47 |
| peak error, worse edge (%) | +1.10 | +0.63 | +1.18 |
| C_comp, driver / receiver (fF) | 644 / 477 | 613 / 454 | 646 / 481 |
| ramp 20-80 %, rise / fall (ps) | 40.5 / 30.2 | 47.6 / 40.9 | 37.5 / 25.6 |

Each corner's file is read a second time, by the IBIS parser of pyibis-ami 10.0.0 (`parse_ibis_file`,
pinned in `requirements.txt`), and the bench fails on a parse failure, a warning, or a point where that
reading and its own differ by more than 1e-12 of its size (`ibis/second_reading.py`): both models' V-I
tables, C_comp and [Voltage Range], the driver's [Temperature Range] and its [Ramp]'s dV/dt. In the CI run
named in the README (schematic) the bench read 12 tables and values, 417 points, at each of tt, ss and
ff: every point equal in both readings at tt and ss, and at most 2.8e-16 of a point's size apart at ff
(the driver's [Ramp]); the assembled file of `make ibis` has not yet been read so. pyibis-ami's
parser skips [Rising Waveform] and [Falling Waveform], so the V-t waveforms (2004 points at tt) are read
only by `ibis/reader.py` (`ibis_vt_second_reading` in `signoff/pending`). No IBIS syntax checker is
installed on this machine, and pyibis-ami is none: it passes over keywords that it does not know.

## Logic flow

`flow/run.py` takes the logic through the kit's stock OpenROAD flow (ihp-sg13g2, slow and fast Liberty
corners in one run, 5 % derate on cells and nets, `flow/couple_top.sdc`) and reads the slacks, the route
violations and the area from its reports, and each stage's wall and CPU time from the flow's own logs. It
is the signoff bench `flow` (no corners; rows flow_setup, flow_hold and flow_route), run in every CI run on
as many threads as its process may use, at most four; `make flow` runs it in `build/flow`. Global routing
is steered off metal2 and metal3 (adjustments 0.8, 0.5 and 0.1 on metal4-5), since every pin already
lands its via and jog there, and the stock step places the fillers after routing, where the antenna
repair's diodes still fit.

In the CI run named in the README the bench gave the same figures as the run at 35 % below (setup
+0.46 ns, hold +0.09 ns, 0 violations, 418 373 um² at 41 %) in 7260 CPU s and 2444 s of its stages'
wall time on four threads beside the other benches: synthesis 44 / 44 s (wall / CPU), floorplan 50 / 52,
placement 372 / 572, clock tree 98 / 158, global route 292 / 918, detailed route 1411 / 5301, fill and
finish 177 / 214.

Two runs of the flow on the logic of commit 361ecda's `rtl/`, side by side on three threads each while
other runs shared the machine (2026-12-21, `make -f $FLOW_HOME/Makefile ... NUM_CORES=3`), one at the
earlier utilisation and placement density and one at today's:

| figure | 45 %, density 0.60 | 35 %, density 0.50 (`flow/config.mk`) |
|---|---|---|
| cells after synthesis / flip-flops | 26 402 / 3111 | 26 402 / 3111 |
| design area, utilisation at the end | 415 383 um², 53 % | 418 373 um², 41 % |
| detailed-route violations by pass | 4307, 699, 500, 2, 0; after the antenna repair 5, 0 | 4178, 571, 411, then 1 for eight short passes, 0; after the antenna repair 3, 1, 0 |
| worst setup slack, worst hold slack | +0.38 ns (`paddr_i[5]` to `prdata_o[3]`), +0.09 ns | +0.46 ns (within the speed ring's counter), +0.09 ns |
| synthesis, wall / CPU s | 48 / 50 | 48 / 50 |
| floorplan | 49 / 55 | 42 / 48 |
| placement | 313 / 450 | 328 / 465 |
| clock tree | 97 / 152 | 102 / 159 |
| global route (pin access about 800 CPU s of it), repair, antenna repair | 449 / 1136 | 409 / 1033 |
| detailed route (pin access about 700 CPU s, and again after the antenna repair) | 2267 / 6492 | 2077 / 5934 |
| fill, finish (GDS merge and reports) | 214 / 247 | 211 / 238 |
| whole run | 57.9 min, 8581 CPU s | 54.3 min, 7926 CPU s |

Detailed routing is three quarters of the CPU time: its first three passes (17, 16 and 11 CPU minutes at
35 %) and the router's pin access, which runs three times (before global routing, at the start of
detailed routing, and again after the antenna repair's two diodes, 11-14 CPU minutes each). Lower
utilisation barely changes the first pass, whose violations come from the pins' access in the rows rather
than from congestion. Two further trials were stopped once their first passes were seen: a second antenna
repair after global routing with 20 % of margin on the ratios (to leave detailed routing no diode to add)
found no violation to repair, so the run was the same as the one at 35 %; and one site of padding on each
side of every cell (35 %) left 3963 violations after the first pass. What remains is the logic's size:
26 402 cells and 3111 flip-flops for eight bits, 43 % of the cell area in flip-flops (one
`sg13g2_dfrbpq_1` each, whose synchronous reset and enable take gates of their own). The flip-flops sit,
from a Yosys elaboration of `rtl/` (`read_slang`, `proc; opt; memory; opt`, 3131 bits before the flow's
synthesis merges 20):

| where | flip-flops | what |
|---|---|---|
| `u_fifo` (`rx_fifo`) | 731 | the receive FIFO, 4 words of 8 bits' 16 (512), the word out (128), the low halves (64), pointers |
| `u_pattern` (`pattern_pass`) | 524 | the pattern pass's brackets for nine receivers: start, previous, low, high, top, floor and ceiling codes, 7 bits each |
| `gen_bit` (`bit_rx`, eight) | 481 | each bit's frame search and PRBS7 checker and its aligned word out |
| `u_offset` (`offset_train`) | 304 | the quiet-line searches' low, high and edge codes and the DAC codes for nine receivers |
| `u_gear` (`tx_gear`) | 218 | the clk100 words of nine pairs (144) and the clk200 bytes (72) |
| `u_pattern_tx` (`tx_pattern`) | 204 | the transmit word of nine pairs (144) and eight PRBS7 generators |
| `u_test` (`prbs_test`) | 154 | the eight 16-bit error counters and the frame counter |
| `u_regs` (`apb_regs`) | 111 | the forced codes and the registers |
| `u_centre`, `u_seq`, `u_speed`, `u_zq`, `u_strobe`, `u_probe` | 317 | strobe centring, the sequencer (its step and step errors included), the speed count, ZQ, the strobe monitor, the probes |
| the DAC and delay code registers, the receivers' synchroniser | 87 | the nine DAC codes (63), the delay code (6), two flip-flops a receiver's state (18) |

Yosys removes every flip-flop whose output reaches no port, so each of these feeds an output or a
register that the APB block reads. Fewer would take a different design of the training (the nine receivers' searches one
after another on one set of brackets), which has not been tried.

## Layout

`rx_fe` is drawn by `layout/rx_fe.tcl` (`make layout`; Magic places and wires the kit's generators, then
`layout/extblock.py` adds the EXTBlock that Magic leaves off its rppd): one nmos row with the tail, the
input pair as ABBA ABBA with dummies and the gain stage with its replica interleaved between dummies; the
pmos in two parts, the loads as ABBA ABBA with dummies; the bias resistors and the three MIM capacitors
below the vss rail. `doc/plots/rx_fe_layout.png` is drawn from that build by `make layout-plot`. It is
checked in its own configuration, `signoff/rx_fe.toml` (kind analog, against the schematic less its two
estimated wire capacitors, with rx_dac as its schematic in the detect deck), but not signed off, since its
one row is unmet (verdict SIGNOFF OPEN). A hand run of `signoff run signoff/rx_fe.toml` on commit
faa5326 gave the figures below; the capacitance of each node, which that run does not print, is from the
extraction of the same layout in an earlier trial configuration.

| figure | value |
|---|---|
| kit DRC deck / LVS | no violation / match, 91 devices on each side, 9 ports |
| area | 115.5 × 62.5 um (7219 um²) |
| extracted wiring capacitance | 351 fF |
| ofp / ofn, extracted (estimate 3 fF) | 31 / 42 fF |
| gain stage g / gr, latch nodes, one-shots, re-arm chain | 18 / 18, 15, 13-21, 6 fF |
| detect, 17 mV 300 ps pulses wrong of 12, extracted: tt / ss / ff | 11 / 15 / 0 |
| detect, the same on the schematic (the datasheet's block figures): tt / ss / ff | 0 / 9 / 0 |

The extracted receiver misses or adds 11 of the 12 pulses at tt where the schematic takes all 12, because
the decision chain's minimum-size latches and re-arm chain cannot drive their drawn wiring (the analysis is
in `doc/failures.md`); so its row `detect_extracted` stands in `signoff/pending`, the lane's benches still
simulate the schematic, and with the extracted receiver the lane fails PRBS7 at tt and ss and the strobe
sweep passes no delay code at tt (`rx_fe_layout`). The configuration's planted fault, one half of the gain
stage's replica drawn with its gate on ofp in place of ofn (`tests/faults/rx_fe_replica_gate.patch`,
rebuilt by `make layout`), fails LVS. Density and antenna rules were not run, and the mismatch bench was
not run on the layout.

## Crossed corners

The locked corners pair slow devices with heat and fast devices with cold. Each block's shortest bench was
also run once outside sign-off, with `benches/sim CORNER DECK`, at the crossings that the specified range allows:
ss_cold (ss MOS, 0 °C, 1.14 V, bcs passives), ss_cold_wcs (the same with wcs passives), ff_hot (ff MOS,
100 °C, 1.14 V, wcs passives) and ff_hot_bcs (the same with bcs passives). These corners are defined in
`model/corners.py` and are not part of the sign-off configuration. All figures are schematic.

| block | deck | figure | design point | ss_cold | ss_cold_wcs | ff_hot | ff_hot_bcs |
|---|---|---|---|---|---|---|---|
| ser84, mux41, predrv | `benches/tx.sp` | errors / bits | 0 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| clkbuf | `benches/tx.sp` | clock edge 20-80 % (ps) | <= 60 | 49.2 | 49.2 | 35.9 | 35.9 |
| predrv | `benches/tx.sp` | gate edge (ps) | < 100 | 71.7 | 71.7 | 55.8 | 55.8 |
| drv | `benches/drv_edge.sp` | pad edge 20-80 % (ps) | <= 150 | 46.4 | 46.3 | 40.5 | 42.5 |
| drv | `benches/drv_edge.sp` | pad swing (V) | vdd / 3 | 0.379 | 0.381 | 0.379 | 0.379 |
| drv, term | `benches/legs.sp` | Ron at code 63 / code 0 (ohm) | 45-55 inside the range | 32.2 / 82.9 | 38.3 / 98.5 | 39.0 / 100.4 | 32.8 / 84.3 |
| drv, term | `benches/legs.sp` | Ron linearity 0.6-1.0 V (%) | <= 1.5 | 0.94 | 0.57 | 0.30 | 0.48 |
| zq_rep, zq_cmp | `benches/zq.py` | Rtt / Ron after calibration (ohm) | 45-55 | 50.66 / 51.01 | 50.13 / 50.55 | 49.98 / 50.21 | 50.28 / 51.13 |
| pad | `benches/pad.sp` | capacitance, smallest (fF) | >= 200 | 210.0 | 237.1 | 240.2 | 213.2 |
| sampler, deser | `benches/rx_dig.sp` | errors / bits | 0 | 0 / 96 | 0 / 96 | 0 / 96 | 0 / 96 |
| rx_fe | `benches/rx_trim.sp` | static threshold, half window (mV) | 9-11 | 5.72 | 5.72 | 2.42 | 2.42 |
| rx_fe | `benches/detect.sp` | 300 ps pulse threshold (mV) | <= 14 | > 55 | > 55 | 10.6 | 10.6 |
| rx_fe | `benches/detect.sp` | 17 mV, 300 ps pulses missed of 12 | 0 | 12 | 12 | 0 | 0 |
| rx_fe | `benches/rx_op.sp` | supply current at code 64 (uA) | | 356 | 354 | 1915 | 1917 |
| rx_fe | `benches/rx_op.sp` | amplifier gm (mS) | | 2.26 | 2.26 | 5.88 | 5.88 |
| rx_dac | `benches/dac.sp` | largest step (mV) | <= 4 | 1.62 | 1.62 | 1.46 | 1.46 |
| rx_dac | `benches/dac.sp` | range at codes 127 / 0 (mV) | >= ±75 | +89 / −90 | +89 / −90 | +75.0 / −76.5 | +75.0 / −76.5 |
| speed_ring | `benches/speed_ring.sp` | divided rising edges in 640 ns (cal set from 256) | | 118 | 118 | 181 | 181 |
| dly_line | `benches/delay.sp` | range (UI) / largest step (ps) | >= 1 / <= 26 | 2.033 / 22.5 | 2.275 / 24.3 | 1.470 / 16.8 | 1.310 / 14.3 |
| channel | `benches/channel.sp` | loss to coupler 8 (dB) | 4 (locked corners) | 3.53 | 4.33 | 5.02 | 4.22 |
| channel | `benches/channel.sp` | pulse at module 8, 150 ps edge (mV) | | 30.3 | 36.3 | 46.7 | 39.1 |

The receiver is the block that fails at a crossing: at ss_cold its amplifier current falls to a third
of tt's and 17 mV pulses are lost, and at ff_hot its tail is in triode (−36 mV of saturation margin).
Both are listed in `signoff/pending` (`detect`, `rx_bias`). The deserialiser's operating point at ss_cold
needed its latches' reset devices (the run at ss_cold gave 0 errors in 96 bits at delay code 7; the
other crossed corners were run before that change). At ss_cold the weak coupler meets the low-value board terminations (kit rppd, 45.3 ohm there) and the
channel's loss falls to 3.53 dB. It is the lightest channel of the seven corners in loss, but its
pulse at module 8 is the smallest, and ss_cold is also the receiver's slowest point, so the receiver
and lane runs there meet the smallest pulse and the slowest receiver together.

## Lane

The lane bench `benches/lane.py`, run by `signoff run signoff/couple.toml` at each corner (schematic):
both pairs on transistors through pads, the bus model's netlist and eight loaded modules. It runs at the
logic's own codes: the driver and termination codes from the logic's ZQ search on the transistor replica
(`benches/zq.py`), the nine DAC codes, the strobe delay code and the gain bit from the logic's training
(`tb/train.py`: the RTL in Icarus on the model's bit-level lane, with the model's figures from this
corner's block runs). Modules 1-7 are terminated by kit rppd trimmed to the calibrated resistance, with
a capacitor a pad for their termination legs' and receiver's capacitance at 800 MHz from the model's
loads run in the same lane run; module 8 and the transmitters keep their transistor legs. The strobe
transmitter sends 10101010 for ever, so its serialiser's outputs are constant: the lane ties them to their
rails and keeps the serialiser's local clock inverters and their wire, the load its clock buffer drives.
A short run in the same bench puts the whole serialiser and this stand-in side by side on the lane's own
sources; it fails if the clock's edges differ by more than 0.5 ps (0.07 ps at tt), and the power the
stand-in leaves out (35 of the serialiser's 49 uW at tt) is added back to the strobe transmitter's supply
over the counted bits (these figures: the lane bench at tt in the CI run named in the README, schematic). The 254 bits of two PRBS7 periods run as one whole-lane transient under sign-off
(`--pieces 1` in `signoff/couple.toml`), which costs 12 % less CPU than two (one start, lead and tail in
place of two); `make lane` runs two side by side where the process may run four or more ngspice runs at
once, for less wall time. Each run is sent from 16 bits inside
the sequence before its counted window (PRBS7's 7 bits of memory and the bus's 7.2-UI echo); one run
counts bits 0-253, two count bits 0-127 and 128-253. The bench compares the model's pulse-peak margin at module 8 with the one measured on the lane
(`model_pda`).

| figure | tt | ss | ff |
|---|---|---|---|
| driver and termination code | 31 / 31 | 41 / 41 | 24 / 23 |
| DAC code (data / strobe receiver), gain bit | 63 / 63, low | 63 / 63, low | 63 / 63, low (bit 3's 62) |
| strobe delay code | 48 | 29 | 19 |
| training on the model: cycles, then PRBS7 core traffic errors / bits | 3354, 0 / 20 480 | 3454, 0 / 20 480 | 3074, 0 / 20 480 |
| PRBS7 bits compared / errors | 254 / 0 | 254 / 0 | 254 / 0 |
| rate from the recovered strobe's period (Gb/s) | 1.600 | 1.600 | 1.600 |
| coupled pulse peaks at module 8's pad (mV) | +52.8 / −52.9 | +44.9 / −44.9 | +60.6 / −60.7 |
| lane energy, (E_data + E_strobe / 8) / bits (pJ/bit) | 15.38 | 13.42 | 18.14 |
| model's pulse-peak margin against the lane's (%) | −1.79 | −1.44 | −0.54 |
| time points a simulated ns / Newton iterations a point | 102 / 4.19 | 91 / 4.03 | 117 / 4.30 |
| CPU s a simulated ns, one whole-lane run (eight busy cores) | 9.89 | 8.34 | 11.42 |
| CPU s a bit, searches, model and training included | 8.19 | 7.09 | 9.42 |

The energy at tt divides into the data transmitter with its clock buffers and near-end termination
(6.73 pJ/bit), the data pair's board termination (5.83), the data receive path at module 8 (1.02), and
one eighth of the strobe's transmitter, board termination and receive path (14.4). A transient carries
no device noise, so 254 bits without error prove no error rate. The eyes of the differential pad voltage,
with the model's pulse threshold marked, are `doc/plots/eye_rx_pad_tt.png`, `_ss.png` and `_ff.png`, from
the lane bench's runs in the CI run named in their titles (`make plots` copies them; `make lane` writes its
own under `build/`).

The lane runs with KLU and with charge and convergence tolerances looser than ngspice's defaults
(`chgtol=1e-13 abstol=1e-10 vntol=1e-5`), and holds the receivers' latches in their rest state for the
first operating point. Over 8-40 ns at tt, module 8's pad peaks lie within 0.83 mV (the lane's about 1 %
low) and the recovered strobe's edges within 9.1 ps of a run at `reltol=1e-4 chgtol=1e-15`. These
comparisons, and the 0.22 mV that the resistor terminations of modules 1-7 move module 8's pad, come from
runs of the tt lane deck outside sign-off (schematic) that are not kept in the repository.
