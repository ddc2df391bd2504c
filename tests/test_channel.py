import os
import pathlib
import re
import subprocess

import numpy as np
import pytest
import scipy.linalg

from model import channel, corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "test"
CASES = ROOT / "tests" / "cases"
MODULE_LOADS = "\n".join(f"rm{k}{leg} m{k}{leg} vtt 50\ncm{k}{leg} m{k}{leg} 0 200f"
                         for k in range(1, 9) for leg in "pn")
BUS = "xbus txp txn " + " ".join(f"m{k}p m{k}n" for k in range(1, 9)) + " vtt 0 bus"


def simulate(name, corner, body):
    """Run a deck body under the corner's header in build/test/NAME; return ngspice's output."""
    folder = corners.spiceinit(BUILD / name)
    text = f"{name}\n" + corners.header(corner) + body.replace("$ROOT", str(ROOT))
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=900)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    bad = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3]}")
    return output, folder


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    return float(found[0])


def bench_body(deck, include=None, replacement=None, stop=None):
    lines = (ROOT / "benches" / deck).read_text().split("\n")[1:]
    text = "\n".join(lines)
    if include:
        text = text.replace(include, replacement)
    if stop:
        text = text[:text.index(stop)] + ".endc\n.end\n"
    return text


# the netlist against the model

def ac_deck(rows):
    return f"""
.include $ROOT/benches/bus.sp
vtt vtt 0 {{vdd}}
vp sp vtt dc 0 ac 0.5
vn sn vtt dc 0 ac -0.5
rsp sp txp 50
rsn sn txn 50
ctp txp 0 200f
ctn txn 0 200f
{MODULE_LOADS}
{BUS}
.control
set num_threads=1
ac lin {rows} 100meg 4g
let through = (v(xbus.c8p) - v(xbus.c8n)) / (v(txp) - v(txn))
let coupled = (v(m8p) - v(m8n)) / (v(txp) - v(txn))
let sdd21 = 2 * (v(m8p) - v(m8n))
wrdata ac.txt real(through) imag(through) real(coupled) imag(coupled) real(sdd21) imag(sdd21)
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_ac_of_netlist_matches_model(corner):
    _, folder = simulate(f"channel_ac_{corner}", corner, ac_deck(200))
    data = np.loadtxt(folder / "ac.txt")
    freq = data[:, 0]
    spice = {name: data[:, 1 + 4 * k] + 1j * data[:, 3 + 4 * k] for k, name in enumerate(("through", "coupled", "sdd21"))}
    kc, kl, term = channel.corner_terms(corner)
    voltages = channel.node_voltages(freq, kc, kl, term, 50.0)
    model = {"through": voltages["c8"], "coupled": voltages["m8"],
             "sdd21": channel.sparameters(freq, kc, kl, term).s[:, 1, 0]}

    # ladder and fitted branches against the distributed line over the fit band: 0.6 dB, 6 degrees
    for name in model:
        ratio = spice[name] / model[name]
        assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.6, name
        assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 6, name
    at = np.argmin(np.abs(freq - 800e6))
    assert abs(freq[at] - 800e6) < 15e6
    assert abs(20 * np.log10(np.abs(spice["through"][at] / model["through"][at]))) < 0.15


def test_step_and_pulse_of_netlist_match_inverse_fft():
    body = f"""
.include $ROOT/benches/bus.sp
vtt vtt 0 {{vdd}}
vp sp 0 pwl(0 0 0.5n 0 0.7n 1.2)
vn sn 0 pwl(0 1.2 0.5n 1.2 0.7n 0)
rsp sp txp 50
rsn sn txn 50
rtp txp vtt 50
rtn txn vtt 50
ctp txp 0 200f
ctn txn 0 200f
{MODULE_LOADS}
{BUS}
.control
set num_threads=1
save xbus.c8p xbus.c8n m8p m8n
tran 1p 10n
let through = v(xbus.c8p) - v(xbus.c8n)
let coupled = v(m8p) - v(m8n)
linearize through coupled
wrdata step.txt through coupled
.endc
.end
"""
    _, folder = simulate("channel_step", "tt", body)
    data = np.loadtxt(folder / "step.txt")
    time, through, coupled = data[:, 0], data[:, 1], data[:, 3]
    # the generators start 1.2 V apart, so the step is taken from the first point
    through, coupled = through - through[0], coupled - coupled[0]

    kc, kl, term = channel.corner_terms("tt")
    freq = np.arange(1, 4001) * 10e6
    voltages, admittance = channel.solve_leg(freq, kc, kl, term, 50.0)
    launch = channel.launch_transfer(freq, admittance, 25.0)
    shifted = np.clip(time - 0.5e-9, 0, None)
    model_through = 1.2 * channel.ramp_step_response(freq, launch * voltages["c8"], shifted, 200e-12)
    model_coupled = 1.2 * channel.ramp_step_response(freq, launch * voltages["m8"], shifted, 200e-12)

    # the edge and the 2 ns after it; later the step creeps apart (4 % by 10 ns) because below the
    # fit band the ladder's R falls to Rdc while the model keeps Rs sqrt(f)
    final = np.max(np.abs(model_through))
    assert 0.6 < final < 0.9
    arrival = time[np.argmax(model_through > final / 2)]
    window = (time > arrival - 0.5e-9) & (time < arrival + 1.5e-9)
    assert np.max(np.abs(through - model_through)[window]) < 0.02 * final
    peak = np.max(model_coupled)
    assert 0.03 < peak < 0.08
    assert abs(np.max(coupled) - peak) < 0.03 * peak
    assert abs(time[np.argmax(coupled)] - time[np.argmax(model_coupled)]) < 15e-12
    assert np.sqrt(np.mean((coupled - model_coupled) ** 2)) < 0.03 * peak


def test_rppd_model_matches_kit():
    body = """
XR1 a 0 0 rppd w=20u l=3.58u b=0 m=1
va a 0 dc 0.01
.control
op
let r = -0.01 / i(va)
echo "r_ohm = $&r"
.endc
.end
"""
    for name in ("tt", "ss", "ff"):
        output, _ = simulate(f"channel_rppd_{name}", name, body)
        expected = channel.rppd_ohm(channel.TERM_WIDTH_M, channel.TERM_LENGTH_M, corners.corners()[name])
        assert figure(output, "r_ohm") == pytest.approx(expected, rel=0.005)


# the design

def test_loss_holds_at_every_corner():
    losses = {name: channel.corner_loss_db(name) for name in ("tt", "ss", "ff")}
    assert min(losses.values()) >= 4.0
    assert min(losses.values()) == pytest.approx(4.1, abs=0.05)
    assert max(losses.values()) < 4.6


def test_committed_netlist_is_current():
    text, count = channel.netlist_text()
    assert (ROOT / "benches" / "bus.sp").read_text() == text
    assert text.startswith("* generated by model/channel.py")
    assert "{kl}" in text and "{kc/(1-kc)*" in text and "/(1+kc)" in text
    assert not re.search(r"\b(ltra|txl|cpl)\b", text, re.I)
    assert count < 3500


def test_loaded_leg_with_the_old_pad_gives_the_old_answer():
    kc, kl, term = channel.corner_terms("tt")
    freq = np.array([10e6, 800e6, 1.6e9, 3e9, 8e9])
    old, old_admittance = channel.solve_leg(freq, kc, kl, term, 50.0)
    pad = 1 / 50.0 + 2j * np.pi * freq * 200e-15
    new, new_admittance = channel.solve_loaded_leg(freq, kc, kl, term, pad)
    for node in ("c8", "m1", "m8", "far"):
        assert np.allclose(new[node], old[node], rtol=1e-12, atol=0)
    assert np.allclose(new_admittance, old_admittance, rtol=1e-12, atol=0)


def test_loaded_leg_follows_the_pads_capacitance():
    kc, kl, term = channel.corner_terms("tt")
    freq = np.array([10e6, 1.6e9])
    pads = {cap: channel.solve_loaded_leg(freq, kc, kl, term, 1 / 50.0 + 2j * np.pi * freq * cap)[0]["m8"]
            for cap in (200e-15, 400e-15)}
    # twice the capacitance at every module: the same at 10 MHz, module 8's coupling moves at 1.6 GHz
    assert pads[400e-15][0] == pytest.approx(pads[200e-15][0], rel=2e-3)
    assert abs(pads[400e-15][1] / pads[200e-15][1] - 1) > 0.004
    # the conductance is the termination's: 40 ohm at every module as in the old solve
    forty = channel.solve_loaded_leg(freq, kc, kl, term, 1 / 40.0 + 2j * np.pi * freq * 200e-15)[0]["m8"]
    assert np.allclose(forty, channel.solve_leg(freq, kc, kl, term, 40.0)[0]["m8"], rtol=1e-12, atol=0)
    assert not np.allclose(forty, pads[200e-15], rtol=1e-2)


def test_loaded_leg_refuses_a_bad_admittance():
    kc, kl, term = channel.corner_terms("tt")
    freq = np.array([10e6, 3e9])
    with pytest.raises(ValueError):
        channel.solve_loaded_leg(freq, kc, kl, term, np.array([0.02, np.nan]))
    with pytest.raises(ValueError):
        channel.solve_loaded_leg(freq, kc, kl, term, np.full(3, 0.02))


def test_launch_divider_known_answer_and_the_benchs_pads():
    assert channel.launch_divider(25.0, 1 / 25.0) == pytest.approx(0.5)
    assert channel.launch_divider(25.0, 1 / 75.0) == pytest.approx(0.75)
    freq = np.array([1e9])
    bus = np.array([0.02 + 0.001j])
    expected = 1 / (1 + 25.0 * (bus + 2j * np.pi * 1e9 * 200e-15))
    assert np.allclose(channel.launch_transfer(freq, bus, 25.0), expected, rtol=1e-12)


def test_sections_stay_under_seven_ps():
    for length in (channel.LEAD_IN_M, channel.DIMM_PITCH_M - channel.COUPLER_M, channel.TAIL_M):
        delay = channel.bus_delay_s_per_m() * length
        assert delay / channel.sections(delay) <= 7e-12
    # the odd mode is the slowest, at the strongest kc with the weakest kl
    slowest = max(channel.coupler_modes(kc, kl)[3] for kc in (0.27, 0.34) for kl in (0.14, 0.19))
    assert slowest == pytest.approx(channel.coupler_modes(channel.KC_MAX, channel.KL_MIN)[3])
    odd = slowest * channel.COUPLER_M
    assert 75e-12 < odd < 85e-12
    assert odd / channel.sections(odd) <= 7e-12
    assert channel.sections(70e-12) == 10
    assert channel.sections(70.1e-12) == 11


def test_coupled_pulse_follows_coupling_and_reaches_module_pad_end():
    weak = channel.pulse_peak_and_ripple_v(*channel.coupled_pulse("ss", 250e-12))[0]
    strong = channel.pulse_peak_and_ripple_v(*channel.coupled_pulse("ff", 250e-12))[0]
    assert 0.02 < weak < strong < 0.045
    # directivity, flex near end against far end: the reference paper (section IV) simulates about 6 dB
    # and estimates 4.9 dB from Kc 0.34 and Kl 0.19
    kc, kl, term = channel.corner_terms("ff")
    voltages = channel.node_voltages(np.array([800e6, 1.6e9, 3e9]), kc, kl, term, 50.0)
    for module in (1, 8):
        directivity = 20 * np.log10(np.abs(voltages[f"m{module}"]) / np.abs(voltages[f"f{module}"]))
        assert np.all((directivity > 4) & (directivity < 7.5)), module


# the coupled section against the reference paper

# "An Alignment Insensitive Separable Electromagnetic Coupler for High-Speed Digital Multidrop Bus
# Applications", sections I and II: reflection coefficients of -0.15 to -0.18 at coupled-to-uncoupled
# interfaces for Kc of 0.2 to 0.34. The model's reflection moves faster with Kc than the paper's: it gives
# -0.12 at Kc 0.2, below the specification's range of 0.27 to 0.34, where it is held to the paper's figures.
REFERENCE_REFLECTION = (-0.15, -0.18)


def test_interface_reflection_spans_the_reference_over_the_specified_coupling():
    found = {}
    for name in ("ss", "tt", "ff"):
        kc, kl, _ = channel.corner_terms(name)
        found[name] = channel.interface_reflection(kc, kl)
    weakest, strongest = REFERENCE_REFLECTION
    assert found["ss"] == pytest.approx(weakest, abs=0.005)
    assert found["ff"] == pytest.approx(strongest, abs=0.005)
    assert found["ff"] < found["tt"] < found["ss"]
    # the specification's corners of kc and kl, crossed both ways
    for kc in (0.27, 0.34):
        for kl in (0.14, 0.19):
            assert strongest - 0.01 < channel.interface_reflection(kc, kl) < weakest + 0.01


def test_interface_reflection_known_answers():
    # one dielectric (kc = kl = k), the zig-zag's own impedance on both sides: -k/2 with the flex
    # terminated in it, -k/(2 + k) open and -k/(2 - k) shorted
    zz = channel.ZIGZAG_OHM
    assert channel.interface_reflection(0.3, 0.3, zz, zz) == pytest.approx(-0.15, abs=1e-9)
    assert channel.interface_reflection(0.3, 0.3, 1e12, zz) == pytest.approx(-0.3 / 2.3, abs=1e-9)
    assert channel.interface_reflection(0.3, 0.3, 1e-12, zz) == pytest.approx(-0.3 / 1.7, abs=1e-9)
    assert channel.interface_reflection(0.0, 0.0, 50.0, zz) == pytest.approx(0.0, abs=1e-12)
    assert channel.interface_reflection(0.0, 0.0, 50.0, 50.0) == pytest.approx((zz - 50) / (zz + 50))


def test_interface_reflection_of_the_line_matrices():
    # the section's characteristic admittance matrix from the Z and Y that the chain matrix uses, the
    # flex's near end terminated in 50 ohm, against the bus trace's own impedance at that frequency
    freq = np.array([800e6, 3e9, 10e9])
    delay = channel.bus_delay_s_per_m()
    bus = np.sqrt(channel.series_impedance_ohm_per_m(freq, delay) / channel.shunt_admittance_s_per_m(freq, delay))
    for kc, kl in ((0.27, 0.14), (0.34, 0.19)):
        z, y = channel.coupler_zy(freq, kc, kl)
        for k in range(len(freq)):
            yc = np.linalg.inv(z[k]) @ scipy.linalg.sqrtm(z[k] @ y[k])
            flex = -yc[1, 0] / (yc[1, 1] + 1 / 50.0)
            impedance = 1 / (yc[0, 0] + yc[0, 1] * flex)
            gamma = (impedance - bus[k]) / (impedance + bus[k])
            assert gamma.real == pytest.approx(channel.interface_reflection(kc, kl), abs=0.005)
            assert abs(gamma.imag) < 0.005


def test_coupled_pulses_match_one_at_a_time():
    time, pulses = channel.coupled_pulses("tt", [100e-12, 400e-12], [1, 8])
    _, alone = channel.coupled_pulse("tt", 400e-12, module=1)
    assert np.array_equal(pulses[(1, 400e-12)], alone)
    # a faster edge, a taller and narrower pulse; the near module's larger than the far one's
    fast, slow = (channel.pulse_peak_and_ripple_v(time, pulses[(8, rise)])[0] for rise in (100e-12, 400e-12))
    assert fast > 1.3 * slow > 0
    assert channel.pulse_peak_and_ripple_v(time, pulses[(1, 400e-12)])[0] > slow


# the measurements

FREQ = np.arange(1, 4001) * 5e6
TIME = np.linspace(0, 40e-9, 4001)


def test_step_response_of_delay_is_a_delayed_step():
    step = channel.step_response(FREQ, np.exp(-2j * np.pi * FREQ * 3e-9), TIME)
    assert np.all(np.abs(step[TIME < 2.8e-9]) < 0.03)
    assert np.all(np.abs(step[(TIME > 3.2e-9) & (TIME < 30e-9)] - 1) < 0.03)


def test_step_response_keeps_gain_and_sign():
    step = channel.step_response(FREQ, -0.5 * np.exp(-2j * np.pi * FREQ * 3e-9), TIME)
    assert step[np.searchsorted(TIME, 10e-9)] == pytest.approx(-0.5, abs=0.01)


def test_step_response_of_single_pole():
    tau = 200e-12
    step = channel.step_response(FREQ, np.exp(-2j * np.pi * FREQ * 1e-9) / (1 + 2j * np.pi * FREQ * tau), TIME)
    assert step[np.searchsorted(TIME, 1e-9 + tau)] == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert step[np.searchsorted(TIME, 1e-9 + 3 * tau)] == pytest.approx(1 - np.exp(-3), abs=0.02)


def test_ramp_step_response_is_halfway_at_mid_ramp():
    ramp = channel.ramp_step_response(FREQ, np.exp(-2j * np.pi * FREQ * 2e-9), TIME, 400e-12)
    assert ramp[np.searchsorted(TIME, 2.2e-9)] == pytest.approx(0.5, abs=0.02)
    assert ramp[np.searchsorted(TIME, 2.1e-9)] == pytest.approx(0.25, abs=0.03)
    assert ramp[np.searchsorted(TIME, 2.5e-9)] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("freq", [FREQ[::-1], np.concatenate([[0.0], FREQ[1:]]), FREQ * np.linspace(1, 1.1, len(FREQ)),
                                  FREQ[:1]])
def test_step_response_refuses_bad_grids(freq):
    with pytest.raises(ValueError):
        channel.step_response(freq, np.ones(len(freq), dtype=complex), TIME)


@pytest.mark.parametrize("transfer", [np.ones(len(FREQ) - 1), np.full(len(FREQ), np.nan), np.ones((2, len(FREQ)))])
def test_step_response_refuses_garbled_transfers(transfer):
    with pytest.raises(ValueError):
        channel.step_response(FREQ, transfer, TIME)


def bump(time, at, height, width=150e-12):
    return height * np.exp(-((time - at) / width) ** 2)


def test_pulse_peak_and_ripple_known_answer():
    time = np.linspace(0, 20e-9, 10001)
    volts = bump(time, 2e-9, 0.030) + bump(time, 5e-9, 0.001) + bump(time, 12e-9, 0.004)
    peak, ripple = channel.pulse_peak_and_ripple_v(time, volts)
    assert peak == pytest.approx(0.030, rel=1e-3)
    assert ripple == pytest.approx(0.001, rel=1e-2)


def test_pulse_peak_keeps_sign():
    time = np.linspace(0, 20e-9, 10001)
    peak, ripple = channel.pulse_peak_and_ripple_v(time, -bump(time, 2e-9, 0.030) + bump(time, 4e-9, 0.002))
    assert peak == pytest.approx(-0.030, rel=1e-3)
    assert ripple == pytest.approx(0.002, rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.001, -0.0015), (-0.0015, 0.001), (0.0015, -0.001), (-0.001, 0.0015)])
def test_ripple_takes_the_largest_excursion_in_either_order(first, second):
    time = np.linspace(0, 20e-9, 10001)
    volts = bump(time, 2e-9, 0.030) + bump(time, 4e-9, first) + bump(time, 7e-9, second)
    assert channel.pulse_peak_and_ripple_v(time, volts)[1] == pytest.approx(0.0015, rel=1e-2)


@pytest.mark.parametrize("case", ["nan", "short", "shape", "backwards", "empty"])
def test_pulse_peak_refuses_garbled_records(case):
    time = np.linspace(0, 20e-9, 1001)
    volts = bump(time, 2e-9, 0.030)
    if case == "nan":
        volts[500] = np.nan
    elif case == "short":
        time, volts = time[:400], volts[:400]
    elif case == "shape":
        volts = volts[:-1]
    elif case == "backwards":
        time = time[::-1]
    else:
        time, volts = np.array([]), np.array([])
    with pytest.raises(ValueError):
        channel.pulse_peak_and_ripple_v(time, volts)


# the benches' own measurements

def test_pad_bench_reads_a_known_capacitor():
    body = bench_body("pad.sp", ".include $ROOT/spice/pad.sp", f".include {CASES / 'channel_pad_known.sp'}")
    output, _ = simulate("channel_pad_known", "tt", body)
    assert figure(output, "cap_ff") == pytest.approx(150.0, abs=0.5)


def test_pad_bench_fails_without_a_pad():
    body = bench_body("pad.sp", ".include $ROOT/spice/pad.sp", "")
    with pytest.raises(RuntimeError):
        simulate("channel_pad_missing", "tt", body)


def test_channel_bench_reads_a_known_divider():
    body = bench_body("channel.sp", ".include $ROOT/benches/bus.sp", f".include {CASES / 'channel_bus_divider.sp'}",
                      stop="* 0.8 V differential step")
    output, _ = simulate("channel_divider", "tt", body)
    assert figure(output, "loss_db") == pytest.approx(20 * np.log10(2), abs=0.01)


def test_channel_bench_reads_known_steps_at_modules_1_and_8():
    body = bench_body("channel.sp", ".include $ROOT/benches/bus.sp", f".include {CASES / 'channel_bus_taps.sp'}")
    output, _ = simulate("channel_taps", "tt", body)
    # each tap meets a 50 ohm module termination: module 1's step is (50 + 1k) / (50 + 2k) of module 8's
    for edge in ("", "_40ps", "_240ps"):
        near, far = figure(output, f"pulse_m1{edge}_mv"), figure(output, f"pulse_m8{edge}_mv")
        assert 15 < far < 40
        assert near / far == pytest.approx(1050 / 2050, rel=0.02)
        assert figure(output, f"ripple_m8{edge}_mv") == pytest.approx(far, rel=0.02)
        assert figure(output, f"ripple_m1{edge}_mv") == pytest.approx(near, rel=0.02)


def test_channel_bench_fails_without_the_last_coupler_node():
    body = bench_body("channel.sp", ".include $ROOT/benches/bus.sp", f".include {CASES / 'channel_bus_no_probe.sp'}",
                      stop="* 0.8 V differential step")
    with pytest.raises((RuntimeError, ValueError)):
        output, _ = simulate("channel_no_probe", "tt", body)
        figure(output, "loss_db")


def test_simulate_fails_when_ngspice_is_missing(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(FileNotFoundError):
        simulate("channel_no_ngspice", "tt", ".end\n")
