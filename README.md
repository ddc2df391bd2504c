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

 logic (SystemVerilog, clk100): 16:8 and 8:16 word paths, RX FIFO, ZQ state machine ◄─ zq_cmp ◄─ zq_rep,
 offset training, strobe present and centring, pattern pass, slip detector, gain bit ◄─ speed_ring,
 PRBS7, APB registers
```

The logic (`rtl/`) trains every code: ZQ on a replica of the driver and termination legs, the nine
receivers' DACs on a quiet line, then the strobe's delay and the DACs on known bursts. Its bench closes
the loops around the link model's bit-level lane (`model/bitlane.py`), whose figures come from block
simulations at each corner (`model/link.py`). The datasheet (`doc/datasheet.md`) has the ports,
registers, interface requirements and every block's figures; `doc/design_review.rst` the review findings
and what covers them; `doc/failures.md` the designs that failed and why.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit e062b91 with an empty HOME
on this machine's eight cores (`signoff run signoff/couple.toml`, verdict SIGNOFF OPEN: 22 of the 23
rows that gate met, detect missed, the three planted faults of that configuration caught; then
`signoff/rx_fe.toml`, SIGNOFF OPEN, its layout fault caught; every failure listed in
`signoff/pending`), from the bench named. All are from schematic simulations or, where the row says so,
from the model, the logic's RTL or its routed layout; the receiver front end is drawn and checked in its
own configuration but not signed off, so no row of this table comes from an extracted layout.
The lane bench runs every block of the data and strobe paths on transistors through pads, the bus
model's netlist and eight loaded modules, at the logic's own codes: the driver and termination codes
from the logic's ZQ state machine on the transistor replica, the nine DAC codes, the strobe delay and
the gain bit from the logic's training (`rtl/`, in Icarus) on the model's bit-level lane at the same
corner, which must also leave 20 480 bits of PRBS7 core traffic on the model without error. It
compares the 254 bits of two PRBS7 periods as one whole-lane run a corner, sent from 16 bits inside the
sequence before its counted window. The strobe transmitter's serialiser, whose outputs are constant
under the strobe's word, is a stand-in checked in the same run, its power added back. The transients
carry no device noise, so 254 bits without error prove no error rate.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| prbs_tt, prbs: PRBS7 errors at module 8, whole transistor lane | 0 | 0 | 0 | 0 | `benches/lane.py`, schematic; fails with the extracted receiver front end |
| prbs_bits: bits compared | >= 254 | 254 | 254 | 254 | `benches/lane.py`, schematic |
| rate: from the recovered strobe's period | >= 1.6 Gb/s | 1.600 | 1.600 | 1.600 | `benches/lane.py`, schematic; fails with the extracted receiver front end |
| energy: (E_data + E_strobe / 8) / bits | <= 30 pJ/bit (stretch 20) | 15.38 | 13.42 | 18.14 | `benches/lane.py`, schematic |
| model_pda: model's PRBS7 pulse-peak margin at module 8 against the lane's | ±20 % | −1.79 | −1.44 | −0.54 | `benches/lane.py`, model against schematic |
| ron: driver after ZQ, at 2/3 vdd | 45-55 ohm | 50.65 | 50.15 | 50.51 | `benches/zq.py`, schematic and RTL |
| rtt: termination after ZQ, at 2/3 vdd | 45-55 ohm | 50.44 | 50.08 | 50.29 | `benches/zq.py`, schematic and RTL |
| offset: residual after training, 20 mismatch samples at tt, one schematic sample at ss and ff | ±8 mV | −1.93 to +0.56 | −0.76 | +0.12 | `benches/offset.sp`, schematic |
| offset_raw: before training (stretch, reported) | | −0.09 (the 20 samples −11.6 to +24.3) | +0.19 | +1.04 | `benches/offset.sp`, schematic |
| detect: 17 mV, 300 ps pulses missed or added, of 12 (row at ss) | 0 | | 9 | | `benches/detect.sp`, schematic |
| detect_pulses: pulses sent | >= 8 | | 12 | | `benches/detect.sp`, schematic |
| dac_step: largest DAC step, input-referred | <= 4 mV | 1.50 | 1.55 | 1.65 | `benches/dac.sp`, schematic |
| delay_range: strobe delay line range | >= 1 UI | 1.540 | 2.318 | 1.048 | `benches/delay.sp`, schematic |
| strobe_margin: strobe-to-data, the logic's delay-code search on transistor probes, worse of the nearest and farthest bit | >= 0.25 UI | 0.394 | 0.398 | 0.316 | `benches/strobe.py`, schematic and RTL; fails with the extracted receiver front end |
| channel_loss: through loss at 800 MHz to coupler 8 | >= 4 dB | 4.26 | 4.37 | 4.17 | `benches/channel.sp` on the model's netlist |
| pad_cap: pad and ESD capacitance at 800 MHz | >= 200 fF | 224 | 240 | 209 | `benches/pad.sp`, schematic |
| ibis: IBIS pulse peak at module 8 against transistors on the same channel, worse edge | ±15 % | +1.10 | +0.63 | +1.18 | `benches/ibis.py`, IBIS tables from the schematic against the schematic |
| model_margin: voltage margin at the decision (stretch) | | +1.10 | +5.69 | −0.82 | `benches/model.py`, model |
| model_timing: timing margin (stretch) | | 0.305 | 0.190 | 0.344 | `benches/model.py`, model |
| model_ber: log10 BER estimate (stretch) | | −37.6 | −104.8 | −9.9 | `benches/model.py`, model |
| logic_bench: failed checks | 0 | 0 | | | `benches/logic.py`, RTL in Icarus on the model |
| logic_cases: cases run | >= 6 | 11 | | | `benches/logic.py`, RTL in Icarus on the model |
| logic_reset: unknown outputs after reset | 0 | 0 | | | `benches/logic.py`, RTL in Icarus |
| flow_setup, flow_hold, flow_route: worst slack over the slow and fast Liberty corners with a 5 % derate, and detailed-route violations | >= 0 ns, >= 0 ns, 0 | +0.46, +0.09, 0 | | | `flow/run.py`, the kit's stock OpenROAD flow on `rtl/` |

Energy and the logic rows are judged at tt only, and detect at ss only. The model is lower than the
lane by 0.5-1.8 % in model_pda; its pads and module loads come from an `.ac` of the cells at each corner
(a module pad carries 487-546 fF at 800 MHz). The model's margin and BER estimate take the code where
the logic's training puts it, the middle of the receiver's quiet-line window, with 0.25-0.39 mV rms of
receiver noise from `.noise` and 1.6-2.2 ps rms of jitter; the margin subtracts half a DAC step and 7
sigma of noise. The receivers' raw offset in the model, 8.7-9.7 mV rms, comes from 20 mismatch samples of
the receiver at each corner. At ss the detect bench's trained code, 63, misses four positive and four
negative 17 mV pulses and adds one; its 300 ps threshold there is 28.2 mV (positive 18.2), resolved to
0.4 mV. CPU time of the benches in that run: the lane 2079, 1800 and 2392 CPU s at tt, ss and ff as one
whole-lane run each (searches, the model's block runs and the logic's training included: 8.2, 7.1 and
9.4 CPU s a bit), the strobe bench 952, 943 and 1141, the model bench's block runs 325, 330 and 408, the
logic bench 617, the IBIS bench 46-61, and the flow 7260 CPU s (2444 s of its stages' wall time on four
threads; it started 21 minutes into sign-off, since its rows come last in the locked limits). That run
of `.ci/run` took 73 minutes and 362 CPU minutes (4356 s wall, 21 723 CPU s; build 10 s, tests 111 s,
sign-off 4158 s, of it about 250 s for `signoff/rx_fe.toml`), far over the 30-minute aim: the flow ends
last, 23 minutes after the last of the lane's three runs. Its eyes, strobe scan, training
trace and margin scan are the plots in `doc/plots`. On two cores this CI was not run; at the 0.52 s of
wall time a CPU second that commit 68f86ab's run under `taskset -c 0,1` took (125 minutes for 14 400
CPU s), its 21 723 CPU s would take about 190 minutes there, past CI's 120 (`ci_cpu`, an estimate, not a
run). A later `.ci/run` on a clean clone of commit a4dd0a1 (the same code; documents and one comment
changed), with an empty HOME on the same eight cores, printed every figure of the table above unchanged and
took 37 minutes and 199 CPU minutes (2236 s wall, 11 966 CPU s; build 4 s, tests 49 s, sign-off 2149 s):
the lane 1247, 1113 and 1473 CPU s at tt, ss and ff (4.9, 4.4 and 5.8 CPU s a bit), the strobe bench
581, 558 and 703, the model bench's block runs 173, 178 and 218, the logic bench 327, the IBIS bench
20-26, and the flow 3687 CPU s (1258 s of its stages' wall time, started 11 minutes into sign-off). Why
the same code took about half the CPU of commit e062b91's run was not looked into. Earlier runs: a clean
clone of commit 1861c8b, before the flow was a bench, took 42 minutes and
14 600 CPU s on the eight cores, and under `taskset -c 0,1` commit 68f86ab took 125 minutes and
14 400 CPU s (sign-off 7313 s wall), green but past CI's 120 minutes there.

## Open

Every row of the specification has its bench in CI and every planted fault is built; what is unmet or
not yet built is in `signoff/pending`, with its reasons.

Unmet: the receiver misses 17 mV, 300 ps pulses at ss and at ss_cold, and its bias still follows the
supply and the devices' speed (review findings T1, T10-T12); five recorded attempts at a held bias are
in `doc/failures.md`, and three more at a regenerative decision stage behind a held-gm amplifier with
DC removal (attempts 6 to 8) did not reach it either: each latch node of about 30 fF settles in
80-120 ps, longer than a 17 mV pulse spends above threshold (findings U1-U6, V1-V5 and W1-W5,
`rx_regeneration`). `make receiver` prints the landed receiver's figures at tt, ss, ff, ss_cold and
ff_hot; the datasheet keeps its table. Its static threshold is 2.2-5.7 mV against the 9-11 mV design
point, so the logic re-finds every receiver's quiet-line window on each known burst (T2). The gain bit
is sized but held at 0 at every specified corner. The drawn receiver front end (`layout/rx_fe.tcl`) has
its own configuration, `signoff/rx_fe.toml`, where it passes the kit's DRC and LVS against
`spice/rx_fe.sp` less its estimated wire loads, but its extraction misses 17 mV pulses at tt and ss (row
`detect_extracted`), so the lane's benches keep the schematic; with the extracted receiver the lane fails
PRBS7 at tt and ss and the strobe sweep passes no delay code at tt, so rows prbs, rate and strobe_margin
hold for the schematic receiver only. The strobe bench still takes its DAC codes from its own quiet-line
search, not from the logic's training, and its counted bits meet each data edge with one strobe
polarity: with the other pairing, hand runs at ss fail codes that it passes, which would leave about
0.22-0.25 UI of margin where it reports 0.40 (`strobe_pairing`). The circuit fault that moves the
model's row is caught in CI through row ibis; its entry on model_pda runs only with `--release`
(`fault_circuit_model`). A `signoff run signoff/couple.toml --release` of commit e062b91 on a clean
clone was stopped before its end: by then that entry's own run of the lane on the patched copy had
missed model_pda at tt (−32.27 %: the model's margin 32.14 mV against the lane's 47.45, 0 errors in 254
bits, schematic) and met it at ss (−1.57 %), with ff still running, so no release verdict was reached;
the release bars are not met in any case while detect and the other rows of `signoff/pending` stand. CI's time is over its aim (`ci_cpu`; Results above).

Planted faults, each a patch under `tests/faults/` that sign-off applies to a copy of the project:

| fault | slip | entry | caught by |
|---|---|---|---|
| `zq_replica_leg` | a wrong leg in the ZQ replica | `signoff/couple.toml` | row ron |
| `logic_present_alias` | an aliasing strobe-present count in the logic | `signoff/couple.toml` | row logic_bench |
| `drv_padn_segment_bit` | padn's bit-5 segment gate on the bit-4 code net (`spice/drv.sp`) | `signoff/couple.toml`, twice | row ibis in every run; row model_pda with `--release` only (the lane at three corners) |
| `rx_fe_replica_gate` | one half of the gain stage's replica drawn with its gate on the wrong amplifier output | `signoff/rx_fe.toml` | LVS |

Three more planted bugs serve the project's own tests, not sign-off: a ZQ state machine that keeps its
first code (`tests/test_logic_faults.py`, where the logic bench's ZQ case fails on it), and a transmit
gear whose clk200 register resets off its inputs' values or sends the bytes in the wrong order
(`tests/test_reset_path.py`).

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Magic,
OpenROAD, Yosys and the stock OpenROAD flow in `$FLOW_HOME`, the SG13G2 kit under `$PDK_ROOT`, Python 3,
KLayout's Python module in `$PYTHON_EXE`, and the `signoff` command on the path; the Python packages, cocotb
among them, are pinned in `requirements.txt` and installed into `build/venv`):

| command | what it does |
|---|---|
| `make lane` | builds the Python environment under `build/`, then runs the whole transistor lane at the typical corner (`CORNER=ss` or `ff` for the others): the ZQ search on the transistor replica, the model's block runs and the logic's training on the model, then the whole lane at the logic's codes, as one run, or two side by side where the process has four or more cores. It prints its progress every 30 s, the figures, and a closing table of the lane's rows against the locked limits; its run folders and the eye at module 8's pad (`build/lane/tt/eye_rx_pad.png`) stay under `build/`. It runs as many ngspice processes at once as the process has cores, or `LANE_JOBS` if set. One run of `benches/lane.py` at tt as it runs there, with `LANE_JOBS=3` (one whole-lane run), on this machine while other runs shared it, took 34 minutes and 33 CPU minutes (7.8 CPU s a bit) |
| `make test` | builds everything from source (the bus netlist and the receiver's layout), runs the project's tests, runs `signoff run` whole on each configuration in `signoff/` (`couple.toml`, then `rx_fe.toml`) and prints `signoff/pending`; `.ci/run` calls it |

The sign-off tool `signoff` is a tool the project needs; it is installed on the machine, not in this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints.

Other make targets run one part at `CORNER=tt` (or ss, ff) and keep their outputs under `build/`:
`make zq`, `make strobe`, `make dly_sweep`, `make ibis` (the `ibis` bench at tt, ss and ff, then the
pads' IBIS file with their typ, min and max columns in `build/ibis/oshen_couple.ibs`, whose tables
pyibis-ami's parser reads a second time against the project's reader), `make logic` (the logic bench, with the model's block runs at
tt, its training trace and the model's margin scan), `make figures` (the model's figures at
every corner) and `make receiver` (the receiver alone, `benches/receiver.sp`, at tt, ss, ff, ss_cold
and ff_hot side by side on up to `RX_JOBS` cores, default 5: its trained code, DAC step, static and
300 ps thresholds, latency, loss one UI after an opposite pulse, wide-pulse firings, baseline wander
and the listed internal nodes' peaks, as one table of figures against corners; it fails on any figure
not measured). `make plots` draws the channel loss and copies into `doc/plots` the eyes, strobe scan,
training trace and margin scan that the benches of the last `make test` left in their run folders under
`build/signoff/couple/spec`; each plot's title names that run. `make layout` builds the receiver front
end's layout from `layout/rx_fe.tcl` into `build/layout/rx_fe.gds` (Magic, then KLayout through
`$PYTHON_EXE`) and the drawn cell's schematic, `spice/rx_fe.sp` less its estimated wire loads, into
`build/layout/rx_fe.sp`, and `make layout-plot` draws `doc/plots/rx_fe_layout.png` from it. `make flow` runs the
logic through the kit's stock OpenROAD flow in `build/flow`, as the sign-off bench `flow` does in CI, and
prints its slacks, route violations and area from the flow's reports and each stage's wall and CPU time
from its logs (about 54 minutes and 7900 CPU s on three threads: the datasheet's "Logic flow").

## Repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `benches/` | plain ngspice decks, the lane script, the channel netlist written by the model |
| `ibis/` | the IBIS writer, reader and table-driven sources of the pads, and the second reading of their IBIS file by pyibis-ami's parser |
| `model/` | the channel model, the link model and bit-level lane, corners, measurements and the ngspice runner (Python, NumPy, SciPy, scikit-rf) |
| `rtl/` | the logic, one SystemVerilog module a file |
| `tb/` | the logic's cocotb bench, reset test, the transmit gear's reset-path test and training driver |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `tests/` | pytest tests, their inputs (`cases/`), planted faults (`faults/`) |
| `doc/` | datasheet, design review, design failures, plots |
