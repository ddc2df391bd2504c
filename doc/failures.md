# Design failures

Each entry is a design that failed in simulation, its cause and the fix that replaced it.

## Channel

**Dielectric fit against a constant capacitance.** Fitting G = wC tan(delta) with a constant C cannot be
done causally: the fit ran 8 % low on G, C fell 2 % by 4 GHz and the netlist's phase drifted 30 degrees from
the model at 4 GHz. A wideband Debye dielectric in the model fixed it (G within 5 %, C within 0.1 %, phase
within 5 degrees).

**Bus netlist too slow.** A loss lump every 6 sections (3744 elements) took 113 s for 190 ns. A lump every
12 sections (84 ps, Bragg frequency 6 GHz, above the fitted band) gives the same accuracy with 3016
elements. Two-branch fits were rejected at 0.3 dB error at 800 MHz.

**Inverse-FFT step read high.** A plain cumulative sum read 3.5 % high on a single-pole known answer
(half-sample bias). Trapezoidal integration fixed it.

**Coupler interfaces reflected half the reference's figure.** The coupled section kept the bus trace's
inductance and added only the mutual capacitance, so the interface reflection came out at -0.07 (ss) to
-0.09 (ff), against -0.15 to -0.18 in the reference paper (sections I and II). Each trace now keeps its own
capacitance to its plane, the flex adds kc between them, the self-inductance follows the capacitance
(L11 = L0 / (1 + kc)) and kl sets only the mutual term. The zig-zag trace alone is set to 48 ohm, a fitted
value, so that the weakest specified coupling gives -0.15; the model now gives -0.149 (ss), -0.165 (tt)
and -0.181 (ff). The lead-in fell from 252 to 154 mm to keep 4 dB at the least-loss locked corner, and the
ripple at module 8 about doubled.

**Reflection checked in the time domain.** A step into 0.3 m of coupled section rose with time through its
skin loss, so no plateau could be read. The check now compares the line matrices with the bus's own
impedance at the same frequency.

## Transmitter

**Static code switches bent Ron and loaded the pad.** With 0.6 um code switches in the resistor path, Ron
moved 2.0 % over the swing at ss. Wider switches put 830-920 fF on the off side's pad and 309-329 fF on gp.
The trim now gates binary segments with gp, so each branch is one rppd and one NMOS (linearity 0.69 %, gp
60 fF).

**First mux sizing too weak.** Flat 0.84/1.26 um three-high stacks gave a 214 ps selector edge and 81 ps
of single-ended jitter at tt. The stacks were widened.

**Shared-clock mux tree.** Sharing the top clock device between two branches made the boundaries switched
by the middle device 24 ps late. Every branch now has its opening clock at the output.

**PMOS stack too strong in the mux.** At twice the NMOS width, gp and gn were 16 ps apart at ss and ff.
The PMOS is now 1.6 times the NMOS. The transmit bench then read the skew as 1.5 ps, but it had formed
one value from the rising and falling skews with `compose`, which subtracts a negative value, so it
printed their difference. Read one by one, gp and gn turn the pull-downs off together for 18-19 ps at tt,
25 ps at ss and 38-41 ps at ss_cold; the differential crossing stays centred.

**First pre-driver taper too weak.** A 7.4/11.2 um last stage gave a 112 ps gp edge at tt. The last stage
is now 17.76/26.88 um with a fanout of about 4.

**clk200 too late.** Taking clk200 through the divider's outputs and a buffer put the RTL's data 700 ps
after ck0 at tt and cut the setup margin at ss. clk200 now comes straight from the divider's slave node.

## Receiver

**Ratio-skewed threshold inverters too slow.** Near threshold a width ratio moves an inverter's trip only
logarithmically, so a 90 mV trip needed a weak device that could not drive the latch in 100 ps. The trips
are now moved by currents from the amplifier's own bias.

**DAC steps out of step with their binary weights.** Equal-width switches dropped more voltage in the high
bits and the sinks sat in weak inversion (bit 2 at 70 % of its weight). Switch widths now scale with each
bit's current, and the sinks are 0.4/1.5 um.

**One dynamic latch path slow and asymmetric.** A PMOS-driven edge and a weak evaluate device added about
100 ps. q is now driven through series pairs in the one-shot window.

**DAC step drifting over corners.** A fixed-current DAC moved its input-referred step 2.5 times over
corners because gm does. The DAC's bias now replicates the amplifier's self-bias.

**Re-arm too slow at ss.** Three long-channel stages in the re-arm chain gave about 1.5 ns of dead time,
and every second pulse of a one-UI burst was lost. The stages are now minimum length.

**Pulse sensitivity short of the specification.** The amplifier's pole (about 0.9 GHz at a gain of 7) and
the threshold inverters' pole integrate a 300 ps pulse to under half its height, so 300 ps pulses needed
23-30 mV at tt and 49 mV at ss against 17 mV, with a static threshold of 6-8 mV. The amplifier now runs at
2.2 times the current and a gain stage of about 2.5 sits between it and the threshold inverters: 17 mV
pulses now pass at tt and ff, but at ss the pulse threshold is still 23-30 mV and the positive path's
latch never fully fires. Open: `detect` stands in `signoff/pending`.

**Gain stage tripped too high.** A plain 1/1.5 um inverter trips at 0.62-0.69 V, above the amplifier's
0.54-0.57 V output, so its output sat at 1.0 V. The stage now has n:p of 1.2:1 and a diode-connected load,
and its copy on the bias node gives the quiet level.

**Gain stage recovered slowly.** With a load a fifth of the driver, the stage took about 1 ns to recover
and blanked alternating pulses. The load is now a third of the driver, and the equaliser also shorts the
stage's output to its quiet copy.

**DAC shrank when the amplifier's gm grew.** Doubling gm cut the step to 0.74 mV and the range to
±45 mV, since the unit current followed the old bias copy. The bias copy was rescaled (steps 1.5-1.65 mV,
range ±77-89 mV).

**Narrower threshold skews made the negative latch free-run.** Smaller skew devices let positives fire at
ss, but the negative latch then kept firing on a quiet line. Not kept. Stronger keepers or larger
threshold inverters pushed the threshold back to 30-49 mV; not kept either.

**Deserialiser catch latches closed late.** The first cut of the 168-device deserialiser (a Johnson
counter's four 200 MHz phases and keeper-free C2MOS latch chains, in place of 19 static flops) closed
its catch latches 400 ps after the strobe at tt and 580 ps at ss: 0.49 UI of hold against over 1.4 UI
of setup at ss. The strobe reached the phases through two inverters and small phase buffers under about
25 fF of clock pins. The counter and the qr retime now take ck and ckb straight, the counter's slave is
doubled and the b phases have 2-finger buffers, so every phase edge falls 190-240 ps after the strobe at
tt (setup at least 614 ps and hold at least 516 ps at every locked and crossed corner, from a unit
deck).

**Delay line lost its operating point cold.** Each cell's cap_cmim hung behind one NMOS switch; with its
node high the cap sat near vdd - Vt behind a switch in subthreshold, and at ss MOS and 0 °C that node was
left nearly undefined: the operating point at code 63 went to NaN. Every cell is now a transmission gate
with its keeper, and the bits are re-weighted with each bit's MIM length trimmed to binary weight at ss.
Attempts that failed on the way: an always-on long keeper drained the caps and broke monotonicity; a
minimum hold PMOS filled the caps slowly; full 0.3 um PMOS gates added 236 ps at code 0 and lost the
strobe at code 32; 0.15 um gates hid small caps behind the switch.

**Held bias, attempt 1: reference on the old signal path.** A beta-multiplier reference (K = 4, with
a start-up path) fed a tail 40 times its device, and the input gates took their bias from a replica of
one input device. The reference held gm at 3.8-5.8 mS over the seven corners (2.3-7.6 today), started from
a 50 ns supply ramp at every corner, and kept the tail 62-146 mV and the pair 34-106 mV in saturation. But
detect failed: 300 ps thresholds of 42.5 mV at ss, 23.4 at ff and 48.9 at ss_cold. The amplifier's quiet
level follows the supply one to one while the gain stage's trip follows it by about half, so the gain
stage left its high-gain point (trained codes 70, 57 and 78).

**Held bias, attempt 2: servo on the amplifier's loads.** An amplifier loop driving current injectors on
both loads held the quiet level to about 2 mV, but the operating point went to NaN on the first Newton
step in most decks and converged only with a nodeset. An open-loop replica of the injectors converged
but its 17 mV level error, times the gain stage's 2.8, moved node g by 75 mV. Neither was kept.

**Held bias, attempt 3: a gain stage that trips at the quiet level by construction.** A PMOS copy of the
amplifier's load against a held sink, with a servo on the sinks, put the replica node within 1-5 mV of the
reference, but node g's pole fell to 0.75 GHz: detect at tt lay between 17 mV (missed) and 30 mV, with
about 350 ps of latency.

**Held bias, attempt 4: threshold inverters on the amplifier's output.** With held skews and the load
servo, the static threshold met the 9-11 mV design point at tt (10.1-11.1 mV at code 64), but the 300 ps
pulse threshold rose to 24-29 mV. Current-mode comparison with held keepers at the latches left the
keepers in triode and the latch nodes at 0.1 and 0.95 V with 300 ps time constants, and nothing up to
68 mV was detected. A degenerated pair cut the gain by 32 % with no gain in pulse threshold, and doubling
every current raised gm by only 25 % and made the pulses worse.

**Held bias, attempt 5: a resistor-loaded chain.** A constant-gm reference (beta multiplier, K = 4,
3.6 kohm rppd, about 25 uA, with a start-up path that brings it up from a 50 ns supply ramp at tt, ss_cold
and ff_hot), an undegenerated first stage with 2.4 kohm rppd loads (gm 1.8-2.3 mS held over five corners),
one detector a polarity of two CML stages with peaking in the first (a split tail with 3.1 kohm and
180 fF), a static threshold set as a held offset, and rx_dac with its own reference. The static threshold
held at 8.5-10.6 mV and the DAC step at 1.6-2.0 mV over tt, ss, ff and ss_cold, and the 300 ps threshold
at ss_cold fell from above 55 mV to 29 mV; but 17 mV pulses were still missed at every corner (thresholds
19-29 mV), and at ff_hot the CML level drop grew by a third, the tails went into triode, and the positive
latch fired on its own. The stages ahead of the CMOS converter keep 0.8-0.9 of their static swing for a
300 ps pulse; the loss is in the converter and the dynamic latch, whose input rises only 0.35 V in 100 ps
at 17 mV. Degenerating the first stage misled the trim and DAC benches, which take the input pair's own
gm (9.1 mV read for a true 13.7). A regenerative decision element whose static trip equals its pulse trip
is the next step. Not landed.

**What the attempts share.** In every variant the 300 ps pulse threshold lies 10-18 mV above the static
threshold at tt (the receiver as landed: 2.7 mV static, 15-17 mV pulse). A 9-11 mV static threshold with
17 mV pulses detected and 3 mV of overdrive leaves room for at most 5 mV between the two, so the chain of
amplifier, gain stage and dynamic latch must be about three times faster at every corner, ss_cold
included. Re-sizing the present chain does not reach that; the receiver as landed stays, and `detect`
stays in `signoff/pending`. None of the candidate netlists is kept in the repository.

**Regenerative decision, the front end shared by attempts 6 to 8.** The regenerative chain was built up
to the decision: a beta-multiplier reference (K = 4, about 2 kohm of rppd, a unit of 4/0.26 um at
49-61 uA, with a start-up path), an amplifier of 6 + 2 units (the gain-bit leg) with PMOS current-source
loads on a common-mode loop that held its outputs at 0.63-0.72 V, a 6 kohm leak to the loop's sense node
on each side, 390 fF series capacitors into 50 kohm of rppd biased from a replica, and rx_dac's unit
mirrored from the same reference. It worked as a front end at tt, ss, ff, ss_cold and ff_hot (hand runs,
schematic): the unit's gm held at 0.46-0.67 mS (it follows the rppd corner, gm = 1/R), the pair kept at
least 87 mV and the loads at least 75 mV beyond saturation, the amplifier's gain was 5.1-6.9 at 100 MHz
with a 0.89-1.0 GHz pole, and the gain for a 300 ps half-sine to the decision node was 3.2-3.7. Three
faults were found in it on the way: the DAC's unit sat at the edge of threshold (bn at 0.14-0.35 V) and
gave 3.3-3.5 mV a code input-referred at tt and ff; the gain-bit leg moved the 1 GHz gain by 17.8 %, under
the 20-30 % asked; and the series capacitors settle with a 16 ns time constant, so every trim search of
the benches, whose probes hold a code for 0.5-2.2 ns, read windows that the logic's 160 ns probe would
not: with DC removal each probe must start from its own operating point at its code.

**Regenerative decision, attempt 6: CML latches.** Behind the front end, one or two resistor-loaded gain
stages (2-2.5 kohm, 200 uA, a gain of about 2 each) and, per polarity, a CML comparator (2-4 kohm loads,
a cross-coupled pair of 50-150 uA, the threshold set by a held hold-off current or by a 1:1.5 to 1:3
input pair) into a five-transistor converter and an inverter. DC sweeps of the decision node at tt put the
static threshold at 8-11 mV input-referred, and the versions with a strong cross-coupled pair jumped
0.4 V at their trip; but 17 mV, 300 ps pulses were missed at tt (6-12 of 12) and at ss_cold, with
400-670 ps of latency where one was taken. The latch nodes carry about 30 fF (10 fF of it the wiring
estimate), so with 2.7-4 kohm loads they settle in 80-120 ps; a latch with enough loop gain to regenerate
rests 0.3-0.4 V away from its trip and does not get there within the 150 ps that a 17 mV pulse spends
above a 10 mV threshold. With no cross-coupled pair and a third resistor-loaded stage per polarity
ahead of the converter, the static threshold fell to 5.6 mV, but 17 mV pulses were still missed (3 of
12 at tt) with 330-480 ps of latency: at 100 uA a side each stage keeps a gain of only 1.3-2.1 (gm/Id
about 7 at 0.13 um), and the converter's output swings between its tail node (about 0.35 V) and 1.0 V,
so it is never driven hard. Not landed.

**Regenerative decision, attempt 7: an Allstot decision stage.** Per polarity an NMOS pair with PMOS diode
and cross-coupled loads (cross to diode 1.2-2), a hold-off current and a current-mirror output stage. Its
static trip sat at 10-40 mV at the decision node at tt, but the armed state rested 0.45-0.54 V deep (the
off side's cross device in triode), 30 mV pulses were still missed, and the output stage alone added
about 180 ps. Not landed.

**Regenerative decision, attempt 8: a CMOS latch.** A pseudo-differential inverter stage (2/3 um, diode
inverters of a third, cross-coupled inverters of 0.15) self-biased at its trip through the 50 kohm bias
from a replica inverter, then per polarity a cross-coupled inverter pair loaded by diode inverters (cross
to diode 1.3-1.5) with a held hold-off current. It regenerated rail to rail (1.0-1.2 V jumps) with its
static trip and release at 32 and 24 mV at the decision node at tt (about 9 mV input-referred), yet every
17 mV pulse was missed at tt and ss_cold: the latch rests 0.72 V deep, and the 80 mV that a 17 mV pulse
brings to each input inverter moves it only 0.3 V before the pulse is gone. Not landed.

**What attempts 6 to 8 share.** A continuous-time latch with a built-in threshold must rest away from its
trip, and the pulse must carry it there. With about 30 fF on each latch node and 100-300 uA a latch, the
node's time constant is 80-120 ps, so the 300 ps threshold comes out two to three times the static one,
the gap that attempts 1 to 5 met with linear stages. Closing it needs a latch node of about 30 ps: under
10 fF with the present currents, which only a tighter drawn latch than the wiring estimates gives, or
about 1 mA a latch at 1 kohm loads (about 1.5 pJ/bit more for the lane). The receiver as landed stays,
`detect` stays in `signoff/pending`, and none of the candidate netlists is kept. A hand estimate (not a
run) shows why current alone does not close it: a latch that rests in one state flips when the input
pair's current step reaches the cross-coupled pair's current, so a 35 mV trip at the decision node
(10 mV at the pins behind a gain of 3.5) with 250 uA in the cross pair (about 1 mS at gm/Id of 8, a loop
gain of 1.5 on 1.5 kohm) asks 7 mS of the input pair, about 2 mA, whose drains bring each node to about
40 fF and the regeneration's time constant, C / (gm - 1/R), back to about 120 ps. The trip and the
regeneration share the cross pair's current; a next design has to separate them, so that the element
that regenerates is not the one that holds the threshold.

**The detect bench made its own offset.** The pulse phase stepped the DAC from code 0 to the trained code
and kicked the AC-coupled gates (1.2 pF and 24 kohm, 29 ns): 2.6 mV of offset 1.5 ns later. The bench now
holds the trained code from the operating point, starts with q low, and counts every firing beyond one a
pulse as an error. Read this way the receiver's 300 ps threshold at ss is 36 mV (23-30 before), and its
latency at tt 328 ps (267).

**First speed ring too coarse.** Twelve inverters ran at 1.18 GHz, a count of 11 in 10 ns, too few to
split the corners. Six inverters and a NAND give 20 at tt, 14 at ss and ss_cold, 22 at ff_hot and 28 at ff.

**Gain bit worth nothing.** 62 kohm across a node of 1-2 kohm moved the static threshold by 0 %. The bit
is now 5.2 kohm of rppd switched at the mirror node: the gain at 1 GHz falls 20-25 % at every corner.
Its switch was first sized for under 0.6 kohm but measures 0.8 kohm at ff and 2.5 kohm at ss, since its
source sits at 0.55 V; the step was sized with the switch included.

**Prescaler's operating point failed at ss.** With the ring stopped, each static toggle flop held a
bistable keeper loop, and the transient's operating point ended in 'timestep too small'. `en` low now
clears each stage through a 0.5 um NMOS at the node its keeper holds, so the stopped state has one
solution.

**Gain-bit bench started measured.** `vector(2)` in ngspice holds 0 and 1, so the bench's 'found' flag
began set; `0 * vector(2)` starts it clear. No figure had been taken from it.

**Receiver too slow for one-UI pulses at ss_cold.** The link model at ss MOS, 0 C, 1.14 V stops: a
negative pulse 1 UI after a positive one changes the state 560 ps after its peak, and the amplifier's
dead time at the locked ss corner is already one UI (625 ps). Cause: the bias that follows vdd - V_SG
(rx_bias). No fix landed; it stands in `signoff/pending` under rx_bias.

## Sampler and strobe

**Strobe buffer edges too slow.** The two-stage strobe_dist buffer (2 then 10 fingers, fanout about 5)
gave 79.7, 108.4 and 61.0 ps edges at tt, ss and ff against its own 60 ps. Four stages of 2, 4, 10 and 24
fingers (fanout about 2.5) give 40, 54 and 31 ps at the near tap, at the cost of about 40 ps more delay
at ss; the strobe window moved 2-3 codes lower.

**Wire resistance refused by sign-off.** The kit's `Rparasitic` element has no subcircuit that the
sign-off netlist accepts, so the strobe wire's eight segments are plain resistors (metal3, 0.088 ohm a
square, 5.28 ohm a segment) with the metal's temperature coefficient, each a commented estimate.

**A measured vector hid a node.** In `benches/dly_load.sp` a `meas` result named `ckf` shadowed `v(ckf)`
and printed nonsense; measured vectors now carry names of their own.


**Aperture wider than its budget at ss.** The sampling budget gives the sampler 60 ps at ss; the model's
aperture run (data edges swept 5 ps a period across the clock, 10 % clock-to-output push-out) read 73.7 ps
at ss, 43.6 at tt and 34.3 at ff. Cause: each transmission gate took its two phases from two inverters in
series, so for about one inverter delay only the PMOS half of the master's gate was on. ckb now passes an
always-on gate the size of ckd's inverter, so both phases switch together: 54.3 ps at ss, 54.4 at ss_cold,
33.8 at tt, 22.2 at ff, with the strobe net still loaded by one inverter a bit; `benches/rx_dig.sp` compares 96
bits with 0 errors at ss and ss_cold.

## Calibration

**Comparator trip 12 mV off in both swap settings.** The latch's kickback met unequal source impedances
ahead of the swap switches (the replica's pass gate on one input, the reference's capacitor on the
other), so swapping could not cancel it. 96 fF of cap_cmim on each latch input brought it to 5 mV.

**Reference still 2.3 mV off.** 0.94 pF on the 6.7 kohm divider is a 6 ns time constant, and the
precharge kick had not died away by the next decision. 9.6 pF on the reference brings both trips within
about 1 mV.

**ZQ bench too slow.** A 64-code sweep at two cycles a code, kit buffers on 15 code lines and AND gates on
the pull-down lines cost 64 CPU s a phase. Code lines driven through 1 kohm, the pull-down gates taken
from the code lines, and probes at 8 codes around the trip (24 when an end is unsettled) cut it to about
25 CPU s for the whole bench.

**Replica operating point slow.** Each took 163 Newton iterations; `.options noopiter` brings it to 66.

**Replica refused as a cell.** `zq_rep` uses the driver's and termination's leg subcircuits, and sign-off
hides a listed child under a listed parent, so `zq_rep` is a level above the legs and is included from
its file rather than listed.

## Logic

**A search step ran only once.** Each search block's `done` stays high after it finishes, and the
sequencer took it as done when the step was started a second time: the first training skipped its
re-centring and the drift retrain ended after 274 cycles at its old delay code. The sequencer now accepts
a step's `done` only from the step's third cycle.

**Strobe centred at a window edge.** The first rule kept the first passing region that had a failing code
before it. With the model's figures that region ran past code 63 and the strobe was set 0.21 UI from the
window's edge. Centring now scans the whole range and keeps the widest passing region inside it.

**Icarus 13 part-select.** A part-select after a variable index inside a procedural loop is rejected, so
the transmit gear and the PRBS checker use generate loops.

**Bench glue saw a stale comparator.** The bench evaluated the ZQ comparator only when a code changed, so
a resistor changed after the start was never seen. It is evaluated every cycle now.

**Pattern pass outside the quiet-line window.** The pattern pass searched codes 0-127 and centred
between the codes where pulses are lost, 3-4 mV from the quiet-line window's middle at tt and ff; at ff
the strobe receiver's code came to 48 (window 61-65), and with the model mended below still to 60
(window 62-64), where its latch fires on a quiet line. It now searches only inside the window that offset
training found, and keeps the middle of the codes that both hold a quiet line and pass the frames.

**Retraining never measured the quiet-line window again.** The windows move 2-2.5 codes from 25 to
100 C (`benches/rx_drift.sp`), so a retrain on pulses alone could leave a code forced. A retrain now
re-runs the offset step on a parked line, then the pattern pass with each code moving at most two codes.

**Slip not confirmed when the pairing moved too.** The slip check accepted only a shift of 2 or 14 bits in
the 16-bit alignment. With the model built from block runs (raw offset sigma 8.7 mV in place of the 4 mV
estimate) the dropped strobe pulse carried rx_clk200 across a clk100 edge and the 8:16 pairing moved by one
8-bit word: the frame found a shift of 6, the retrain realigned the words, but `strobe_slip` stayed low.
A two-bit shift now counts modulo 8 (2 or 6).

**Gain bit breaks one-UI pulses at ff.** With cal 1, which the first threshold (203) set at ff, the lane at
the logic's codes compared 254 bits with 14 errors, each a bit one UI after an opposite edge or a late
rise after a run; the same codes with cal 0 give 0 errors. The model's cal-1 figures carry no dead
times, so the bit-level lane trained at cal 1 without complaint. SPEED_THR is now 256, above the ff count,
and every specified corner keeps cal 0. The receiver alone recovers alike in both settings (dead-time
triples of module 8's pulse at ff: 313 ps for the amplifier, 625 ps for the latch), so the cause lies
elsewhere in the lane: a run of bits 0-127 at ff with the receivers' states saved shows the strobe
receiver's state changing 87 times against 81 at cal 0, and the data receiver's once early, extra
firings on the strobe's pulse train one UI apart: the state flips back 100-220 ps after a transition,
every 2.5 ns, so on one of the transmitter's four mux phases. It stays open (`gain_bit_speed`).

**The logic bench crashed under its planted fault.** Under signoff the bench plots the training trace
that case corner_tt writes once it has trained; with the aliasing strobe-present count planted, that
case fails first, the trace was never written, and the plot's missing file made the bench exit with an
error, so signoff read no figure and the fault counted as not caught. A failed case now leaves the plot
out with a note, and only a run whose cases all passed without a trace fails.

**The logic bench's three corners cost a CI run about 45 CPU minutes.** The bench made the model's block
runs at tt, ss and ff, and its planted fault ran them all again. It now makes them at its own corner, and
the lane, which trains the logic on the model of every corner anyway, checks that training's ZQ codes,
quiet-line windows and traffic.

**The flow too long for CI.** The logic's stock flow took 58 minutes and 8581 CPU s on three threads
(45 % utilisation, density 0.60), three quarters of it in detailed routing: the router's first pass
leaves about 4300 violations, mostly around the cells' pins in the rows, and its pin access runs three
times (before global routing, at the start of detailed routing, and after the antenna repair's diodes).
35 % and 0.50 cut the run to 7926 CPU s, with a first pass still at 4178; one site of padding a cell
side left 3963, and a second antenna repair with a 20 % ratio margin after global routing found nothing
to repair, so neither was kept. The flow is a CI bench at 35 %, and CI takes its time (`ci_cpu`); the
cut that remains is a smaller logic (26 402 cells, 3111 flip-flops).

## Model

**Noise 25 times too high.** The square root of `onoise_total` was taken, which ngspice already gives in
volts rms: 7.4 mV in place of 0.29 mV.

**DAC step read as 7 mV at ss.** The carry from code 64 to 63 glitches the amplifier by 400-600 mV and the
quiet level differs with the latch's state. The code sweep now orders the bit edges, drops the code entered
through the carry and fits each sweep on its own.

**Sweep never stopped early.** `stop when A and B` does not parse in ngspice and the run ended without an
error; `stop when A when B` does what was meant.

**No threshold bracket at tt.** The coarse test pulses started at 20 % of the pulse height and all were
detected, because the positive threshold lies at 8 %. They start at 4 %.

**Pulse runs at twice the cost.** A PWL sample every 10 ps made every sample a breakpoint; samples every
25 ps halved the run.

**Pads and module loads typed in.** The model took 200 fF for every pad, ideal 50 ohm terminations and
200 fF in its receiver runs, and no receiver input at the modules; the measured load of a module pad at
800 MHz and tt is 529 fF (pad 227, termination legs 210, receiver input 92). One `.ac` of the cells at the
corner in every model run now gives the module, controller and pad admittances, and the receiver runs use
the pad and termination cells. model_pda at tt moved from +1.5 % to −0.97 % (hand runs of the model and
the lane).

**Receiver sweeps lost their operating point at 100 C.** With the latches left free, a forced latch's
re-arm chain has no DC solution; at 100 C at tt and ff the sweeps stopped on "timestep too small" or
hung for minutes in the transient's first operating point. Every model receiver run now holds both
latches armed and q low by `.ic` while the operating point is found, as the lane does; the figures at tt
came out the same to the last digit printed.

**Model passed a forced receiver.** A latch forced by its code fired only at the start of a UI, and a
strobe has no quiet UIs, so a strobe receiver outside its window lost no edge in the bit-level lane. A
forced latch now fires again as soon as it and the amplifier re-arm.

## Lane

**Lane too slow to simulate.** The first whole lane took 0.4 s a time point: 5000 MOS devices, 1300 rppd,
and 36 terminations whose static code gating alone was 1000 devices. The four identical 240 ohm legs of
each driver and termination are now one leg with its devices multiplied (the form LVS reduces them to),
the terminations take the complement of the logic's code, with no gating of their own, and the RTL's
stand-ins are kit buffers and inverters in place of kit flip-flops. That brought the lane to about 2600
MOS devices and 600 rppd, but the 200 ns run at tt still took 127 CPU minutes, 34 CPU s a simulated ns.

**Lane still too slow for CI.** A profile of the lane (perf, tt) put two thirds of the CPU time in the kit's
PSP model, so the cost follows the MOS devices times the Newton steps. The bench now solves with KLU
(x1.75 on this matrix), loads modules 1-7 with kit rppd terminations trimmed to the calibrated
resistance (module 8's pad moves 0.22 mV), loads the strobe with one sampler and a copy with every
device's m times seven for the other seven bits (exactly seven in parallel), and runs with looser
charge and convergence tolerances that take a third fewer Newton steps (module 8's pad peaks within
0.6 mV and the strobe's edges within 10 ps of a run at reltol 1e-4 and chgtol 1e-15). The 254 bits run as
three whole-lane runs side by side, each from 16 bits inside the sequence before its window. With the
first deserialiser that gave 13.7 CPU s a simulated ns and 13.5 CPU s a bit at tt, 21 minutes of wall time.

**Slower pad edges bought no time points.** A pre-driver with a third of its last stage slowed the pad
edge, but the lane's accepted time points in its first 12 ns stayed at 1630 against 1629: the clocks and
the receivers' latches set the time step, not the pad edge. Not kept.

**Eye plot started outside its record.** The lane bench folded the pad waveform from the window's start,
which lies just before the first kept sample, and the eye refused it after the 127-minute run. The eye now
starts at the first kept sample.

**Subcircuit multiplier ignored.** `m=4` on a leg instance left the kit devices inside at their own
`m=1`, so Ron came out four times too high. The leg takes a `legs` parameter that multiplies each device's
`m` instead.

**Strobe skew run lost its first edges at ss.** At long codes the delay line swallows the first strobe
edges after an idle start, so pairing the fourth data edge with the fourth strobe edge fell outside the
run. Each late data edge is now paired with the first strobe edge that follows it.

**Lane start-up solve cost five simulated nanoseconds.** The first operating point of each lane run failed,
then went through source stepping and a transient start: about 2000 Newton iterations. Holding the
receivers' latches in their rest state for that solve (`.ic`, released at time zero) brings it to 344.

**Three runs cost more than two.** With 16 lead bits and a tail per run, three runs simulated 241 ns for
254 bits; two simulate 211 ns, and three corners of two runs each still fit eight cores.

**Levers that bought nothing.** Clock sources shaped as sines into the same kit buffers cut time points
by 4 % and added Newton iterations; stand-in samplers reduced to their clock inverters saved under 2 %
and would have changed the strobe's load; abstol 1e-7 changed nothing; abstol 1e-6 with vntol 1e-4 moved
the strobe's edges 26 ps from the tight reference; a tighter chgtol or reltol 5e-4 cost 20-43 % more
iterations and moved the pad peaks further, not closer. The buses set the time step: the transmitters
with buses and passive loads take 105 points a ns, the same transmitters on resistors 61.

**Tolerance check on too short a window.** The lane's tolerances were checked against a tight run
(reltol 1e-4, chgtol 1e-15) over the first 12 ns only. Over 8-40 ns at tt the strobe's edges stay within
9.1 ps, but the pad peaks differ by up to 0.83 mV (the lane's pulses about 1 % low and 5-12 ps early), and
tighter settings do not close the gap. The cause is not found; the figure is stated in the datasheet.

**Deserialiser latches floated in the operating point.** At ss MOS and 0 °C the keeper-free C2MOS
latches left q behind two off devices and the operating point failed. Each latch now has a minimum NMOS
that pulls q low while reset is held (30 devices), and the rx_dig bench gives the latches' reset values
as the first guess of its operating point.

**Driver edge bench lost its termination.** After the termination's code and enable became active low,
`benches/drv_edge.sp` still tied the enable to vdd, so every termination was off and its search ran off
the end of the range at every corner. It now drives them as `benches/legs.sp` does.

**Modules 1-7 loaded too lightly.** Their passive stand-in carried the pad, the rppd termination and
40 fF for the receiver's input (21.5 fF taken from one `.ac`, and a wire estimate), about 270 fF a pad,
where module 8's own cells load a pad with 529 fF at tt: the termination legs alone carry 210 fF and the
receiver's differential input 92 fF. The stand-in now adds the termination's and the receiver's
capacitance at 800 MHz from the model's loads run made in the same lane run.

## Benches

**Trim search hung on some mismatch samples.** A sample whose offset passes the threshold at the
middle code holds one latch firing, and its re-arm chain becomes a ring with no steady state, so a bare
operating point never converges (seeds 11 and 17 at tt). The offset bench runs no bare operating point
and holds both latches armed and q low by `.ic` while each transient finds its start.

**Raw offset unreadable at the middle code.** When the offset passes the threshold at code 64 the held
state is forced there. The raw offset is extrapolated from the trained code with the sample's own DAC
step, which is approximate for large offsets (18.0 or 25.1 mV for one sample from adjacent codes).

**Strobe probes slowed by breakpoints.** Four PWL sources with about 4000 breakpoints forced 220 time
points a ns, 85 CPU s a probe. A file source with a 20 ps step cap replaced them; the match and the
delay line each come out about 17 ps slower than with a 10 ps cap, and their difference moves by 3 ps at
most.

**Strobe centring skipped a window cut by code 0.** The first search skipped a region that starts at code
0 and gave 0.081 UI of margin at ff. The logic and the bench now keep the widest passing region, a cut one
counting its part inside the range: 0.341 UI.

**Delay sweep too slow.** All 64 codes with the full load of eight samplers and the deserialiser took
30-70 s a code. The bench now measures the codes on each side of every binary carry (13 codes), where a
binary-weighted line has its largest steps; the run at the next measured code is lengthened to reach its
edge.

**Code sweep slow.** `alterparam` and `reset` re-parsed the netlist for each code, and old operating-point
plots slowed every `let`: 40 s for 64 codes. The bench now alters the code sources and destroys old plots
(7 s).

**A 0 V ammeter stopped a transient.** In series with an inverter output it gave "timestep too small".
A 1 ohm sense resistor replaced it.

**Control-language traps.** `ge` is an ngspice operator, so a vector of that name printed empty; `compose`
read "a -b" as a subtraction; vectors made by `let` vanish with their plot; `{vdd}` is not substituted
inside `.control`. Each bench works round them as its comments say.

**Delay bench timed out in CI.** Run beside the lane at every corner, the 13-code sweep passed its 30
minute limit. Each code's operating point spent about 44 s in gmin stepping, which failed every time
before source stepping converged. With gmin stepping skipped the figures are the same to the last digit
printed and an operating point takes under 3 s. A maximum step of 20 ps in place of 5 ps would have
saved a fifth more but moved the code-63 delay by 12 ps, so it was not kept.

**Delay bench still too costly.** Thirteen codes with eight samplers and the deserialiser behind the
strobe took 337 CPU s at tt. The samplers and deserialiser move the line's output edge by under 0.01 ps, so
the range and step bench loads the line with `strobe_dist` alone (55-79 CPU s a corner), and the match
error and the strobe edges at the samplers moved to `benches/dly_load.sp` with the full load at code 0.

**The detect bench counted a missed pulse twice.** Its count of added pulses was a wrong state before the
next pulse, which every miss leaves, so six missed pulses at ss printed as 11 errors; three bisections
left the threshold at the top of a 6.4 mV bracket (36.1 mV for 33.7). Misses are now counted per latch,
false firings and wrong states apart, and the search resolves 0.5 mV or better.

**A delay bench passed on zeros.** After a failed transient `dly_load.sp` printed zero delays that met its
checks; both decks now fail on a delay of zero or less.


**An operating point read the code as 64.** The receiver bench's code sources carry a DC value and a
PWL, and `op` takes the DC value, so the decision's step per code first read 0. The bench sets both.

**The receiver bench's DC step failed two codes out.** On the landed receiver the quiet-line window is
two or three codes wide, so the codes two either side of the trained code force a latch, whose re-arm
ring has no DC solution: the plain `op` there failed after source stepping at every corner and left the
step unread. Each level is now the first point of a 20 ps transient, whose operating point holds the
latches by `.ic`.

**A B-source record ran on past its end.** The receiver's pad drive in the model's block runs moved from a
PWL voltage source (a breakpoint every 25 ps sample, half the run's time points) to a B source's `pwl()`,
which carries its last segment on past the record. In the quiet-line sweeps, whose record ends at 2.8 ns,
the set pulse's tail became a slow ramp on the quiet line: the window at tt read 57-69 for 61-66 and the
DAC step 0.60 mV for 1.91. The record now ends with a point a second later at its last value, and a test
runs the source in ngspice and checks the hold.

**Offset searches with a longer step.** A 100 ps step cap in place of 50 ps halved the offset bench's
points but flipped one probe's decision (DAC step 1.80 to 1.87 mV at tt); kept at 50 ps. The searches now
start from a guess and leap then halve, which lands on the codes the bisection from the ends found.

**The delay line's first edge is late.** After a quiet input the first rising edge at code 63 is 7.9 ps
late at ss and the first falling one 0.16 ps, so the delay bench, cut to fewer edges, measures the second
rising and falling edges (within 0.02 ps of the third to fifth); the first falling edge with the second
rising one moved ss figures by 0.18 ps.

**The detect bench with a 10 ps step.** A step cap of 10 ps in place of 5 ps changed its count from 9
errors to 10 at ss (one more positive pulse missed); kept at 5 ps.

**Strobe probes with four lead bits.** A pulse falls to 1 % of its peak 4 UI after its edge, but with 4
lead bits in place of 8 code 30 at tt, the kept window's first passing code, failed one counted bit on
both bits; the cause was not isolated (the history before PRBS bit 108, or the strobe path's first edges
inside the judged span). Eight lead bits are kept.

**The lane stopped at 1.85 ns.** With the strobe transmitter's serialiser as a stand-in, a lane run ended
at 1.85 ns with "timestep too small" at the data driver's ESD diode, from an operating point the same as
before. The four clock phases started low, so both transmitters' multiplexers held dp and dn low together
and their first edges out of that state tipped the solver. The phases now run from t = 0.

**The logic bench lost its gain-bit runs.** The model's cal-1 receiver runs became the model bench's
alone, since the lane's training keeps cal 0; but the logic bench's `register_force` case sets the gain
bit through the registers. The bit-level lane, which now refuses cal 1 without cal-1 figures where it
once read the cal-0 ones, failed that case in CI. The logic bench asks for the cal-1 runs again.

**Magic's GDS had no EXTBlock on rppd.** LVS said "resistor has no EXTBlock": Magic writes the kit's
rppd without layer 111/0. `layout/extblock.py` copies each resistor cell's pSD onto EXTBlock after
Magic writes the GDS, as the kit's own rppd cell draws it.

**Every device of the layout twice.** `load` read the `rx_fe.mag` of an earlier build, and the script
placed its devices again on top: 722 DRC errors and shorted ports. The script deletes the old view first.

**No input ports.** The inp and inn labels sat on metal inside the coupling capacitors' subcells, so LVS
found no such port; they are on a TopMetal1 pad in the top cell.

**The amplifier's outputs loaded tenfold.** With tracks in alphabetical order and metal2 over whole
contacts, ofp and ofn extracted at 77 and 92 fF against the 3 fF estimates. Tracks in signal order with
spare tracks between them, one via a wide finger and shared tracks bring them to 31 and 42 fF, of which
7 and 13 fF are the multi-finger devices' own.

**A join outside its part shorted two nodes.** A pmos join placed beyond its row part shorted snb to nd;
joins stay inside their part.

**The drawn receiver misses pulses.** The extracted `rx_fe` misses or adds 11 of 12 17 mV pulses at tt
in the detect bench, where the schematic takes all 12. Loading the schematic node by node to the drawn
values: the amplifier's outputs at 31/42 fF or the gain stage's at 18 fF keep 0 errors (latency 259 to
309-327 ps), the one-shots' nodes 0, the latch nodes (pa na xp xn ep en) 4, the re-arm chain's nodes 4,
all the logic nodes 7. The decision chain's minimum-size logic cannot drive its drawn wiring; not yet
mended: a denser logic layout or the chain's rebuild around regeneration.

**The reset missed clk200 by 0.40 ns in the flow.** After the clock tree the stock flow's repair stuck at
-0.40 ns of setup slack from `rst_ni` into the transmit gearbox's clk200 registers: at the slow corner the
clk100 tree arrives about 1.67 ns late and clk200's 0.50 ns, and the reset's input budget counts from
clk100. The gearbox's registers reset to the values that their inputs hold while the clk100 side is in
reset, so the SDC lets the reset reach them one clk200 cycle late (a two-cycle path); that reading of the
RTL is not yet checked in simulation.

**The lane's time step is its own circuits'.** The whole-lane transient steps about every 11 ps (5-95 %
of steps 1.6-13 ps over 10-30 ns at tt, about 100 accepted points and 4.2 Newton iterations a simulated
ns), evenly through the clock period. Hand runs of the first 30 ns at tt, each against the same deck: a
50 ps step cap in place of 20 ps, `bypass=1` and `method=gear` gave −1 %, +3 % and +20 % CPU; the bus with
sections of at most 14 or 21 ps in place of 7 ps gave 19 % and 16 % more points, so the ladder does not
set the step. Without the strobe transmitter (so with the strobe path quiet) the run took 30 % less CPU,
without the deserialiser 12 %, without `match` 8 %, without the seven quiet samplers 0 %: the cost is
spread over the switching circuits. Against a run at reltol 1e-4 and chgtol 1e-15 over 40 ns, the lane's
options keep module 8's pad peak within 0.11 mV and the recovered strobe's edges within 10.4 ps;
`trtol=10` saved 9 % of the iterations but took the edges 14.5 ps away, and `trtol=15` 22 % for 19.3 ps.
The lane keeps its options.

**The coarser strobe scan cut the window.** With the centring's coarse stride at 4 codes (from 2, to halve
the training's and the strobe bench's probes) the scan's last code was 60, so the tt window, which passes
to code 63, was taken as 31-60 and its trained code moved from 46 to 45; the strobe bench's margin fell
from 0.393 to 0.345 UI (hand run at tt). In the logic's case `slow_delay_steps` (26 ps a code, on the
model) three regions had the same coarse width and the first, cut by code 0, was kept, training code 7
where stride 2 trained 30. The scan now always ends on code 63, the left bracket starts at the scanned
code before the region, and at equal width a region with failing codes on both sides wins: margin 0.394
UI at code 47 (window 31-63, 24 codes probed against 34, 925 CPU s against 1206, hand run at tt), and
`slow_delay_steps` trains 30 again.

**The model trained the strobe about 100 ps off the transistors' eye.** At tt the logic's training on
the model put the strobe delay at code 12, at the late end of the transistors' passing codes 0-21 (the
strobe bench's probes; their window one UI later is 31-63). Two terms were missing from the bit-level
lane: the samplers decide 29 ps after their clock pin's edge (the aperture run's middle; the model used
only its width), and the receiver is 34-40 ps slower on a pulse that comes one UI after it fired (the
strobe's 1010 and toggling data; ss +46/+123, ff +33/+24 ps), while its latency table comes from pulses
two UI or more after a firing. The strobe skew now includes the aperture's middle, and a toggling block
run gives each polarity's recovery, which the bit-level lane adds to a pulse one UI after a firing. The
model's windows then lie within two codes of the transistor probes' at tt, ss and ff, and its training
gives 48, 29 and 19 (the logic's search on the transistor probes 47, 28 and 20; hand runs).

**Detailed routing did not finish.** The flow's first run was stopped in the router's second pass, with
7703 violations left, mostly metal2 shorts and spacing in the rows: global routing, at a 0.3 adjustment
on every layer, put nearly all the wire on metal2 and metal3, where every pin also lands its via and jog,
and left metal4 and metal5 almost unused. Per-layer adjustments (metal2 0.8, metal3 0.5, metal4-5 0.1)
halve the first pass's violations (8818 to 4501 on the same placement) and its time; the router then
reaches 0 in its fifth pass.

**The flow stopped after a clean route.** Fillers placed before detailed routing left no room for the
diodes that the stock antenna repair inserts after it, and detailed placement failed (DPL-0036 on an
antenna cell). The stock step now places the fillers after routing.
