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
The PMOS is now 1.6 times the NMOS, and the skew is within 2 ps.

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

## Lane

**Lane too slow to simulate.** The first whole lane took 0.4 s a time point: 5000 MOS devices, 1300 rppd,
and 36 terminations whose static code gating alone was 1000 devices. The four identical 240 ohm legs of
each driver and termination are now one leg with its devices multiplied (the form LVS reduces them to),
the terminations take their active-low code straight from the logic, and the RTL's stand-ins are kit
buffers and inverters in place of kit flip-flops. That brought the lane to about 2600 MOS devices and 600
rppd, but the 200 ns run at tt still took 127 CPU minutes, 34 CPU s a simulated ns.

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

## Benches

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

