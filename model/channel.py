"""Board channel of the coupled bus: FR4 microstrip legs, eight couplers, module flex traces."""

import argparse
import functools
import itertools
import math
import pathlib

import numpy as np
import scipy.linalg
import scipy.optimize
import skrf

from model import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "bus.sp"

# each leg of the pair is a 50 ohm single-ended microstrip; the legs are spaced so that their own
# coupling is a few per cent, and it is left out: the differential response is that of two equal,
# independent legs driven in opposite phase
Z0_OHM = 50.0
C_LIGHT = 299792458.0
MU0 = 4e-7 * math.pi

# board cross-section
TRACE_WIDTH_M = 100e-6
COPPER_THICKNESS_M = 30e-6
COPPER_CONDUCTIVITY = 5.8e7
FR4_PERMITTIVITY = 4.2
FR4_LOSS_TANGENT = 0.02
DEBYE_LOW_HZ, DEBYE_HIGH_HZ = 1e3, 1e12

# bus topology, controller pad outward; the lead-in sets 4.1 dB at the locked corner with least loss
LEAD_IN_M = 0.154
COUPLER_M = 10e-3
DIMM_PITCH_M = 12.7e-3
TAIL_M = 25e-3
MODULES = 8

# coupler: 70 ps of flight, the time both modes take when kc = kl. The zig-zag trace alone is taken at
# 48 ohm, which puts the weakest specified coupling's interface reflection at the reference paper's
# -0.15 and the strongest at -0.18; at 50 ohm the modes give -0.13 to -0.16.
COUPLER_FLIGHT_S = 70e-12
ZIGZAG_OHM = 48.0
KC_MAX, KL_MIN = 0.34, 0.14
FLEX_TERM_OHM = 50.0

LOSS_FREQ_HZ = 800e6

# loads
PAD_CAP_F = 200e-15
TERM_WIDTH_M = 20e-6
TERM_LENGTH_M = 3.58e-6

# netlist
SECTION_MAX_S = 7e-12
LUMP_SECTIONS = 12
BRANCHES = 3
FIT_BAND_HZ = (100e6, 4e9)
CORNER_GRID_HZ = np.geomspace(20e6, 20e9, 13)


def microstrip_eps_eff(width_m, height_m, eps_r):
    """Hammerstad's effective permittivity of a thin microstrip."""
    u = width_m / height_m
    return (eps_r + 1) / 2 + (eps_r - 1) / 2 * (1 + 12 / u) ** -0.5


def microstrip_z0_ohm(width_m, height_m, eps_r):
    """Hammerstad's characteristic impedance of a thin microstrip, w/h >= 1."""
    u = width_m / height_m
    eps_eff = microstrip_eps_eff(width_m, height_m, eps_r)
    return 120 * math.pi / (math.sqrt(eps_eff) * (u + 1.393 + 0.667 * math.log(u + 1.444)))


def dielectric_height_m():
    """Prepreg height that makes the trace 50 ohm."""
    return scipy.optimize.brentq(lambda h: microstrip_z0_ohm(TRACE_WIDTH_M, h, FR4_PERMITTIVITY) - Z0_OHM,
                                 TRACE_WIDTH_M / 4, TRACE_WIDTH_M)


def bus_delay_s_per_m():
    eps_eff = microstrip_eps_eff(TRACE_WIDTH_M, dielectric_height_m(), FR4_PERMITTIVITY)
    return math.sqrt(eps_eff) / C_LIGHT


def coupler_delay_s_per_m():
    """Delay of the zig-zag trace alone, which both coupled modes keep when kc = kl."""
    return COUPLER_FLIGHT_S / COUPLER_M


def coupler_lc_per_m(kc, kl):
    """Self and mutual L and C of the coupled section, per metre: (L11, L12, C11, C12), C in Maxwell form.

    Each trace keeps the zig-zag's own capacitance C0 to its plane, and the flex adds Cm = C0 kc / (1 - kc)
    between them, so C11 = C0 / (1 - kc) and C12 = -kc C11. Both traces have planes, so the inductance
    follows the inverse of the capacitance as in one dielectric: L11 = L0 / (1 + kc). The mixed dielectric
    shows only in L12 = kl L11.
    """
    delay = coupler_delay_s_per_m()
    c0, l0 = delay / ZIGZAG_OHM, delay * ZIGZAG_OHM
    self_l = l0 / (1 + kc)
    self_c = c0 / (1 - kc)
    return self_l, kl * self_l, self_c, -kc * self_c


def coupler_modes(kc, kl):
    """Even and odd mode impedances (ohm) and delays (s per metre) of the coupled section."""
    l11, l12, c11, c12 = coupler_lc_per_m(kc, kl)
    even_l, odd_l, even_c, odd_c = l11 + l12, l11 - l12, c11 + c12, c11 - c12
    return (math.sqrt(even_l / even_c), math.sqrt(odd_l / odd_c),
            math.sqrt(even_l * even_c), math.sqrt(odd_l * odd_c))


def interface_reflection(kc, kl, flex_ohm=FLEX_TERM_OHM, bus_ohm=Z0_OHM):
    """Reflection of a step on the bus where it enters the coupled section, the flex's near end
    terminated in flex_ohm.

    The step launches even and odd modes in the ratio that holds the flex's near end at
    -flex_ohm times its current; the bus then sees (Ve + Vo) / (Ve / Ze + Vo / Zo).
    """
    even, odd, _, _ = coupler_modes(kc, kl)
    ratio = even * (odd + flex_ohm) / (odd * (even + flex_ohm))
    impedance = (ratio + 1) / (ratio / even + 1 / odd)
    return (impedance - bus_ohm) / (impedance + bus_ohm)


def dc_resistance_ohm_per_m():
    return 1 / (COPPER_CONDUCTIVITY * TRACE_WIDTH_M * COPPER_THICKNESS_M)


def skin_coefficient_ohm_per_m_sqrt_hz():
    """Rs of R = Rdc + Rs sqrt(f): the strip's underside plus a share for the plane's return current."""
    u = TRACE_WIDTH_M / dielectric_height_m()
    ground_share = u / (u + 5.8 + 0.03 / u)
    return math.sqrt(math.pi * MU0 / COPPER_CONDUCTIVITY) / TRACE_WIDTH_M * (1 + ground_share)


def resistance_ohm_per_m(freq_hz):
    return dc_resistance_ohm_per_m() + skin_coefficient_ohm_per_m_sqrt_hz() * np.sqrt(freq_hz)


def series_impedance_ohm_per_m(freq_hz, delay_s_per_m):
    """R + j w L, with the skin effect's internal reactance equal to its resistance."""
    skin = skin_coefficient_ohm_per_m_sqrt_hz() * np.sqrt(freq_hz)
    return dc_resistance_ohm_per_m() + (1 + 1j) * skin + 2j * np.pi * freq_hz * Z0_OHM * delay_s_per_m


def dielectric_factor(freq_hz):
    """Complex C(f) / C(800 MHz) of the FR4.

    A wideband Debye (Djordjevic-Sarkar) model whose loss tangent stays at tan(delta) over the band,
    so G = w C tan(delta) holds with a causal C(f).
    """
    slope = 2 * FR4_LOSS_TANGENT / math.pi
    debye = lambda f: np.log((DEBYE_HIGH_HZ + 1j * f) / (DEBYE_LOW_HZ + 1j * f))
    return 1 + slope * (debye(np.asarray(freq_hz)) - debye(LOSS_FREQ_HZ).real)


def shunt_admittance_s_per_m(freq_hz, delay_s_per_m):
    """G + j w C, C at 800 MHz set by the line's delay and impedance."""
    capacitance = delay_s_per_m / Z0_OHM
    return 2j * np.pi * freq_hz * capacitance * dielectric_factor(freq_hz)


def rppd_ohm(width_m, length_m, corner):
    """The kit's rppd: sheet and end resistance at the corner's res section and temperature."""
    sheet = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}[corner["res"]]
    delta = corner["temp"] - 27.0
    body = sheet * length_m / (width_m + 6e-9) * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    ends = 2 * 35e-6 / width_m * (1 - 950e-6 * delta)
    return body + ends


def chain_matrix(z_per_m, y_per_m, length_m):
    """Telegrapher's chain matrix [V(l); I(l)] = Phi [V(0); I(0)] for n conductors, per frequency."""
    count = z_per_m.shape[-1]
    zero = np.zeros_like(z_per_m)
    generator = np.block([[zero, -z_per_m], [-y_per_m, zero]]) * length_m
    return scipy.linalg.expm(generator), count


def chain_to_admittance(phi, count):
    """Y matrix of ports at z = 0 then z = l, currents into the line."""
    p11, p12 = phi[..., :count, :count], phi[..., :count, count:]
    p21, p22 = phi[..., count:, :count], phi[..., count:, count:]
    inv12 = np.linalg.inv(p12)
    return np.block([[-inv12 @ p11, inv12], [-(p21 - p22 @ inv12 @ p11), -p22 @ inv12]])


def line_admittance(freq_hz, length_m):
    """2-port Y of a lossy bus trace: (1 / Zc) [[coth, -csch], [-csch, coth]] of gamma l."""
    delay = bus_delay_s_per_m()
    z = series_impedance_ohm_per_m(freq_hz, delay)
    y = shunt_admittance_s_per_m(freq_hz, delay)
    gamma_l = np.sqrt(z * y) * length_m
    impedance = np.sqrt(z / y)
    coth, csch = 1 / np.tanh(gamma_l), 1 / np.sinh(gamma_l)
    return np.moveaxis(np.array([[coth, -csch], [-csch, coth]]) / impedance, -1, 0)


def coupler_zy(freq_hz, kc, kl):
    """Series Z and shunt Y matrices of the coupled section per metre, bus trace first.

    L and C are those of coupler_lc_per_m. The bus keeps the FR4's R and G on its own capacitance to the
    plane; the 1 cm polyimide flex and the mutual capacitance are taken as lossless.
    """
    omega = 2 * np.pi * freq_hz
    l11, l12, c11, c12 = coupler_lc_per_m(kc, kl)
    z = 1j * omega[:, None, None] * np.array([[l11, l12], [l12, l11]])
    z[:, 0, 0] += series_impedance_ohm_per_m(freq_hz, 0.0)
    y = 1j * omega[:, None, None] * np.array([[c11, c12], [c12, c11]])
    y[:, 0, 0] += 1j * omega * (c11 + c12) * (dielectric_factor(freq_hz) - 1)
    return z, y


def coupler_admittance(freq_hz, kc, kl, length_m=COUPLER_M):
    """4-port Y of the coupler: bus near, flex near, bus far, flex far."""
    return chain_to_admittance(*chain_matrix(*coupler_zy(freq_hz, kc, kl), length_m))


class Nodes:
    """Nodal admittance matrix of one leg, stamped element by element."""

    def __init__(self, freq_hz):
        self.freq_hz = freq_hz
        self.names = []
        self.stamps = []

    def index(self, name):
        if name not in self.names:
            self.names.append(name)
        return self.names.index(name)

    def stamp(self, names, admittance):
        self.stamps.append(([self.index(name) for name in names], admittance))

    def shunt(self, name, admittance):
        self.stamp([name], np.asarray(admittance, dtype=complex)[..., None, None] * np.ones((len(self.freq_hz), 1, 1)))

    def matrix(self):
        size = len(self.names)
        total = np.zeros((len(self.freq_hz), size, size), dtype=complex)
        for where, admittance in self.stamps:
            rows = np.array(where)
            total[:, rows[:, None], rows[None, :]] += admittance
        return total


def corner_of(name):
    return corners.corners()[name]


def leg_nodes(freq_hz, kc, kl, term_ohm, lead_in_m=LEAD_IN_M):
    """One leg: pad tx, bus nodes c1..c8 at each coupler's entrance, module pads m1..m8."""
    nodes = Nodes(freq_hz)
    pitch_gap = DIMM_PITCH_M - COUPLER_M
    coupler = coupler_admittance(freq_hz, kc, kl)
    gap = line_admittance(freq_hz, pitch_gap)
    nodes.stamp(["tx", "c1"], line_admittance(freq_hz, lead_in_m))
    for module in range(1, MODULES + 1):
        nodes.stamp([f"c{module}", f"m{module}", f"o{module}", f"f{module}"], coupler)
        nodes.shunt(f"f{module}", 1 / term_ohm)
        if module < MODULES:
            nodes.stamp([f"o{module}", f"c{module + 1}"], gap)
    nodes.stamp([f"o{MODULES}", "far"], line_admittance(freq_hz, TAIL_M))
    nodes.shunt("far", 1 / term_ohm)
    return nodes


def module_load_admittance(freq_hz, term_ohm):
    """Module pad in the channel model's own figures: 200 fF of pad and ESD plus the termination."""
    return 1 / term_ohm + 2j * np.pi * freq_hz * PAD_CAP_F


def solve_leg(freq_hz, kc, kl, term_ohm=Z0_OHM, module_term_ohm=Z0_OHM, lead_in_m=LEAD_IN_M):
    """Node voltages for 1 V at the controller pad, modules loaded with 200 fF and module_term_ohm,
    and the bus's input admittance there."""
    return solve_loaded_leg(freq_hz, kc, kl, term_ohm, module_load_admittance(freq_hz, module_term_ohm), lead_in_m)


def solve_loaded_leg(freq_hz, kc, kl, term_ohm, module_admittance_s, lead_in_m=LEAD_IN_M):
    """Node voltages for 1 V at the controller pad with every module pad loaded by module_admittance_s
    (siemens at each frequency), and the bus's input admittance there."""
    loads = np.broadcast_to(np.asarray(module_admittance_s, dtype=complex), np.shape(freq_hz))
    if not np.all(np.isfinite(loads)):
        raise ValueError("module admittance: non-finite value")
    nodes = leg_nodes(freq_hz, kc, kl, term_ohm, lead_in_m)
    for module in range(1, MODULES + 1):
        nodes.shunt(f"m{module}", loads)
    y = nodes.matrix()
    drive = nodes.index("tx")
    rest = [i for i in range(len(nodes.names)) if i != drive]
    inner = y[:, rest][:, :, rest]
    voltages = np.linalg.solve(inner, -y[:, rest, drive][..., None])[..., 0]
    found = {"tx": np.ones(len(freq_hz), dtype=complex)}
    found.update({nodes.names[i]: voltages[:, k] for k, i in enumerate(rest)})
    admittance = y[:, drive, drive] + np.sum(y[:, drive, rest] * voltages, axis=1)
    return found, admittance


def node_voltages(freq_hz, kc, kl, term_ohm=Z0_OHM, module_term_ohm=Z0_OHM, lead_in_m=LEAD_IN_M):
    return solve_leg(freq_hz, kc, kl, term_ohm, module_term_ohm, lead_in_m)[0]


def launch_divider(source_ohm, load_s):
    """V(controller pads) / open-circuit source voltage, for the load admittance at the pads."""
    return 1 / (1 + source_ohm * load_s)


def launch_transfer(freq_hz, admittance_s, source_ohm):
    """The launch divider with the bus's input admittance and the pads' 200 fF."""
    return launch_divider(source_ohm, admittance_s + 2j * np.pi * freq_hz * PAD_CAP_F)


def through_transfer(freq_hz, kc, kl, term_ohm=Z0_OHM, module_term_ohm=Z0_OHM):
    """Differential V(bus at C8) / V(controller pads); equal to one leg's, the legs being independent."""
    return node_voltages(freq_hz, kc, kl, term_ohm, module_term_ohm)[f"c{MODULES}"]


def coupled_transfer(freq_hz, kc, kl, module=MODULES, term_ohm=Z0_OHM, module_term_ohm=Z0_OHM):
    """Differential V(module pads) / V(controller pads)."""
    return node_voltages(freq_hz, kc, kl, term_ohm, module_term_ohm)[f"m{module}"]


def through_loss_db(kc, kl, term_ohm=Z0_OHM, module_term_ohm=Z0_OHM, lead_in_m=LEAD_IN_M):
    """Positive dB at 800 MHz, controller pads to the bus at the last coupler."""
    voltages = node_voltages(np.array([LOSS_FREQ_HZ]), kc, kl, term_ohm, module_term_ohm, lead_in_m)
    return float(-20 * np.log10(np.abs(voltages[f"c{MODULES}"][0])))


def corner_terms(name):
    """kc, kl and the rppd terminations' resistance at a corner of the limits."""
    corner = corner_of(name)
    return corner["params"]["kc"], corner["params"]["kl"], rppd_ohm(TERM_WIDTH_M, TERM_LENGTH_M, corner)


def corner_loss_db(name, lead_in_m=LEAD_IN_M):
    kc, kl, term = corner_terms(name)
    return through_loss_db(kc, kl, term, term, lead_in_m)


def lead_in_for_loss_m(target_db):
    """Lead-in that puts the corner with the least loss at target_db."""
    def excess(length_m):
        return min(corner_loss_db(name, length_m) for name in corners.corners(crossed=False)) - target_db
    return scipy.optimize.brentq(excess, 0.05, 0.5, xtol=1e-4)


def sparameters(freq_hz, kc, kl, term_ohm=Z0_OHM):
    """Mixed-mode network of the pair: differential port 1 at the controller pads, port 2 at module 8's.

    Ports are 50 ohm per leg (the module's own termination is port 2's reference) and every pad
    carries its 200 fF; modules 1 to 7 are loaded as in the lane.
    """
    nodes = leg_nodes(freq_hz, kc, kl, term_ohm)
    nodes.shunt("tx", 2j * np.pi * freq_hz * PAD_CAP_F)
    nodes.shunt(f"m{MODULES}", 2j * np.pi * freq_hz * PAD_CAP_F)
    for module in range(1, MODULES):
        nodes.shunt(f"m{module}", module_load_admittance(freq_hz, Z0_OHM))
    y = nodes.matrix()
    ports = [nodes.index("tx"), nodes.index(f"m{MODULES}")]
    inner = [i for i in range(len(nodes.names)) if i not in ports]
    reduced = y[:, ports][:, :, ports] - y[:, ports][:, :, inner] @ np.linalg.solve(
        y[:, inner][:, :, inner], y[:, inner][:, :, ports])
    leg = skrf.network.y2s(reduced, z0=Z0_OHM)
    pair = np.zeros((len(freq_hz), 4, 4), dtype=complex)
    pair[:, 0::2, 0::2] = leg
    pair[:, 1::2, 1::2] = leg
    frequency = skrf.Frequency.from_f(freq_hz, unit="hz")
    network = skrf.Network(frequency=frequency, s=pair, z0=Z0_OHM, name="bus")
    network.se2gmm(p=2)
    return network


def step_response(freq_hz, transfer, time_s):
    """Step response of a transfer sampled at df, 2 df, ..., by inverse FFT."""
    freq_hz, transfer = np.asarray(freq_hz, dtype=float), np.asarray(transfer, dtype=complex)
    if freq_hz.ndim != 1 or len(freq_hz) < 2 or transfer.shape != freq_hz.shape:
        raise ValueError("frequency and transfer must be equal 1-d arrays")
    df = freq_hz[0]
    if df <= 0 or not np.allclose(np.diff(freq_hz), df) or not np.all(np.isfinite(transfer)):
        raise ValueError("transfer must be finite and sampled at df, 2 df, ...")
    spectrum = np.concatenate([[transfer[0].real], transfer])
    points = 2 * len(spectrum) - 2
    dt = 1 / (points * df)
    impulse = np.fft.irfft(spectrum, n=points) / dt
    step = (np.cumsum(impulse) - impulse / 2) * dt
    return np.interp(time_s, np.arange(points) * dt, step)


def ramp_step_response(freq_hz, transfer, time_s, rise_s):
    """Response to a unit step with a linear 0-100 % ramp of rise_s starting at t = 0."""
    ramp = np.sinc(freq_hz * rise_s) * np.exp(-1j * np.pi * freq_hz * rise_s)
    return step_response(freq_hz, transfer * ramp, time_s)


# 20-80 % edges of the pulse figures as 0-100 % ramps: the driver's own pad edge, 150 and 240 ps
EDGES_S = {"40ps": 40e-12 / 0.6, "150ps": 150e-12 / 0.6, "240ps": 240e-12 / 0.6}


def coupled_pulses(name, rises_s, modules=tuple(range(1, MODULES + 1)), source_ohm=Z0_OHM / 2, step_v=1.2):
    """Differential pulses at modules' pads for ramps of the Thevenin source behind the controller pads.

    Defaults are the channel bench's: 0 to vdd on each leg behind 50 ohm, near end terminated, so
    25 ohm and 1.2 V differential, which launches 0.8 V. rises_s are 0-100 %. Returns time and a dict
    of volts by (module, rise).
    """
    kc, kl, term = corner_terms(name)
    freq = np.arange(1, 2001) * 10e6
    voltages, admittance = solve_leg(freq, kc, kl, term, term)
    launch = launch_transfer(freq, admittance, source_ohm)
    time = np.arange(0, 20e-9, 2e-12)
    return time, {(module, rise): step_v * ramp_step_response(freq, launch * voltages[f"m{module}"], time, rise)
                  for module in modules for rise in rises_s}


def coupled_pulse(name, rise_s, module=MODULES, source_ohm=Z0_OHM / 2, step_v=1.2):
    """One module's pulse from coupled_pulses: time and volts."""
    time, pulses = coupled_pulses(name, [rise_s], [module], source_ohm, step_v)
    return time, pulses[(module, rise_s)]


def pulse_peak_and_ripple_v(time_s, volts):
    """Peak of the main pulse and the largest excursion from 1 ns to 8 ns after it."""
    time_s, volts = np.asarray(time_s, dtype=float), np.asarray(volts, dtype=float)
    if time_s.ndim != 1 or time_s.shape != volts.shape or len(time_s) < 3:
        raise ValueError("time and volts must be equal 1-d arrays")
    if not np.all(np.isfinite(volts)) or not np.all(np.diff(time_s) > 0):
        raise ValueError("time must increase and volts be finite")
    peak = int(np.argmax(np.abs(volts)))
    if time_s[-1] < time_s[peak] + 8e-9:
        raise ValueError("record ends before the ripple window does")
    window = (time_s > time_s[peak] + 1e-9) & (time_s <= time_s[peak] + 8e-9)
    return float(volts[peak]), float(np.max(np.abs(volts[window])))


# netlist

@functools.lru_cache(maxsize=None)
def skin_branches_per_m():
    """R || L branches in series that follow (1 + j) Rs sqrt(f) over the band, per metre.

    Returns [(R, L)] and an inductance to add to the line's own (negative: the branches carry
    the internal inductance).
    """
    freq = np.geomspace(*FIT_BAND_HZ, 80)
    omega = 2 * np.pi * freq
    target = (1 + 1j) * skin_coefficient_ohm_per_m_sqrt_hz() * np.sqrt(freq)
    weight = 1 / (np.abs(target) + dc_resistance_ohm_per_m())
    best = None
    for corners_hz in itertools.combinations(CORNER_GRID_HZ, BRANCHES):
        tau = 1 / (2 * np.pi * np.array(corners_hz))
        columns = np.array([1j * omega * t / (1 + 1j * omega * t) for t in tau] + [1j * omega * 1e-9]).T
        matrix = columns * weight[:, None]
        fit = scipy.optimize.lsq_linear(np.vstack([matrix.real, matrix.imag]),
                                        np.concatenate([(target * weight).real, (target * weight).imag]),
                                        bounds=([0] * BRANCHES + [-np.inf], [np.inf] * (BRANCHES + 1)))
        error = np.max(np.abs((columns @ fit.x - target).real) * weight)
        if best is None or error < best[0]:
            best = (error, tau, fit.x)
    _, tau, values = best
    return tuple((r, r * t) for r, t in zip(values[:BRANCHES], tau) if r > 0), values[BRANCHES] * 1e-9


@functools.lru_cache(maxsize=None)
def dielectric_branches_per_farad():
    """C plus series R-C branches that follow j w C(f) of the FR4, per farad of line at 800 MHz.

    Returns the plain capacitance kept and [(R, C)].
    """
    freq = np.geomspace(*FIT_BAND_HZ, 80)
    omega = 2 * np.pi * freq
    target = 1j * omega * dielectric_factor(freq)
    weight = 1 / np.abs(target)
    best = None
    for corners_hz in itertools.combinations(CORNER_GRID_HZ, BRANCHES):
        tau = 1 / (2 * np.pi * np.array(corners_hz))
        columns = np.array([1j * omega] + [1j * omega / (1 + 1j * omega * t) for t in tau]).T
        matrix = columns * weight[:, None]
        # the real part is 2 % of the whole, so its rows are weighted up to fit the loss as closely
        fit = scipy.optimize.lsq_linear(np.vstack([matrix.real * 10, matrix.imag]),
                                        np.concatenate([(target * weight).real * 10, (target * weight).imag]),
                                        bounds=(0, np.inf))
        error = np.max(np.abs((columns @ fit.x - target) / target.real))
        if best is None or error < best[0]:
            best = (error, tau, fit.x)
    _, tau, values = best
    return values[0], tuple((t / c, c) for t, c in zip(tau, values[1:]) if c > 0)


def sections(delay_s):
    return max(1, math.ceil(delay_s / SECTION_MAX_S - 1e-9))


class Netlist:
    def __init__(self):
        self.lines = []
        self.counts = {}

    def add(self, kind, text):
        self.counts[kind] = self.counts.get(kind, 0) + 1
        name = f"{kind}{self.counts[kind]}"
        self.lines.append(f"{name} {text}")
        return name

    def element_count(self):
        return sum(self.counts.values())


def write_loss_lump(net, node, length_m, prefix):
    """Series Rdc and skin branches of one lump; returns the node after them."""
    skin, _ = skin_branches_per_m()
    net.add("R", f"{node} {prefix}r {dc_resistance_ohm_per_m() * length_m:.6g}")
    node = f"{prefix}r"
    for branch, (resistance, inductance) in enumerate(skin):
        net.add("R", f"{node} {prefix}s{branch} {resistance * length_m:.6g}")
        net.add("L", f"{node} {prefix}s{branch} {inductance * length_m:.6g}")
        node = f"{prefix}s{branch}"
    return node


def write_dielectric_lump(net, node, capacitance_f, prefix):
    _, dielectric = dielectric_branches_per_farad()
    for branch, (resistance, capacitance) in enumerate(dielectric):
        net.add("R", f"{node} {prefix}d{branch} {resistance / capacitance_f:.6g}")
        net.add("C", f"{prefix}d{branch} vss {capacitance * capacitance_f:.6g}")


def lump_positions(count):
    lumps = math.ceil(count / LUMP_SECTIONS)
    return lumps, {round((k + 1) * count / lumps) - 1 for k in range(lumps)}


def write_lossy_line(net, start, end, length_m, prefix):
    """Ladder of one bus segment, L then C; a loss lump every LUMP_SECTIONS sections."""
    delay = bus_delay_s_per_m() * length_m
    count = sections(delay)
    lumps, lump_at = lump_positions(count)
    _, extra_l = skin_branches_per_m()
    kept, _ = dielectric_branches_per_farad()
    inductance = (Z0_OHM * delay + extra_l * length_m) / count
    capacitance = delay / Z0_OHM / count
    node = start
    for index in range(count):
        nxt = end if index == count - 1 else f"{prefix}{index}"
        if index in lump_at:
            node = write_loss_lump(net, node, length_m / lumps, f"{prefix}{index}")
        net.add("L", f"{node} {nxt} {inductance:.6g}")
        net.add("C", f"{nxt} vss {capacitance * kept:.6g}")
        if index in lump_at:
            write_dielectric_lump(net, nxt, delay / Z0_OHM / lumps, f"{prefix}{index}")
        node = nxt
    return count


def write_coupler(net, bus_in, bus_out, flex_near, flex_far, prefix):
    """Coupled ladder, sections sized on the slowest (odd) mode over the specified coupling."""
    delay = coupler_delay_s_per_m() * COUPLER_M
    odd = delay * math.sqrt((1 - KL_MIN) / (1 - KC_MAX))
    count = sections(odd)
    lumps, lump_at = lump_positions(count)
    _, extra_l = skin_branches_per_m()
    kept, _ = dielectric_branches_per_farad()
    inductance = ZIGZAG_OHM * delay / count
    capacitance = delay / ZIGZAG_OHM / count
    bus, flex = bus_in, flex_near
    for index in range(count):
        bus_next = bus_out if index == count - 1 else f"{prefix}b{index}"
        flex_next = flex_far if index == count - 1 else f"{prefix}f{index}"
        if index in lump_at:
            bus = write_loss_lump(net, bus, COUPLER_M / lumps, f"{prefix}b{index}")
        bus_l = net.add("L", f"{bus} {bus_next} {{{inductance:.6g}/(1+kc){extra_l * COUPLER_M / count:+.6g}}}")
        flex_l = net.add("L", f"{flex} {flex_next} {{{inductance:.6g}/(1+kc)}}")
        net.add("K", f"{bus_l} {flex_l} {{kl}}")
        net.add("C", f"{bus_next} vss {capacitance * kept:.6g}")
        if index in lump_at:
            write_dielectric_lump(net, bus_next, delay / ZIGZAG_OHM / lumps, f"{prefix}b{index}")
        net.add("C", f"{flex_next} vss {capacitance:.6g}")
        net.add("C", f"{bus_next} {flex_next} {{kc/(1-kc)*{capacitance:.6g}}}")
        bus, flex = bus_next, flex_next
    return count


def netlist_text():
    """The bus subcircuit that the lane simulates; kc and kl come from the corner's header."""
    net = Netlist()
    sizes = {}
    pitch_gap = DIMM_PITCH_M - COUPLER_M
    for leg in "pn":
        sizes["lead-in"] = write_lossy_line(net, f"tx{leg}", f"c1{leg}", LEAD_IN_M, f"l{leg}")
        for module in range(1, MODULES + 1):
            sizes["coupler"] = write_coupler(net, f"c{module}{leg}", f"o{module}{leg}", f"m{module}{leg}",
                                             f"f{module}{leg}", f"k{module}{leg}")
            net.add("XR", f"f{module}{leg} vtt vss rppd w={TERM_WIDTH_M * 1e6:g}u l={TERM_LENGTH_M * 1e6:g}u b=0 m=1")
            if module < MODULES:
                sizes["gap"] = write_lossy_line(net, f"o{module}{leg}", f"c{module + 1}{leg}", pitch_gap,
                                                f"g{module}{leg}")
        sizes["tail"] = write_lossy_line(net, f"o{MODULES}{leg}", f"far{leg}", TAIL_M, f"t{leg}")
        net.add("XR", f"far{leg} vtt vss rppd w={TERM_WIDTH_M * 1e6:g}u l={TERM_LENGTH_M * 1e6:g}u b=0 m=1")
    ports = " ".join(f"m{k}p m{k}n" for k in range(1, MODULES + 1))
    head = [
        "* generated by model/channel.py (python -m model.channel --netlist benches/bus.sp), do not edit",
        f"* bus: {LEAD_IN_M * 1e3:g} mm lead-in, {MODULES} couplers of {COUPLER_M * 1e3:g} mm at "
        f"{DIMM_PITCH_M * 1e3:g} mm pitch, {TAIL_M * 1e3:g} mm tail; sections <= {SECTION_MAX_S * 1e12:g} ps "
        f"(lead-in {sizes['lead-in']}, coupler {sizes['coupler']}, gap {sizes['gap']}, tail {sizes['tail']}); "
        f"{net.element_count()} elements",
        f"* loss lump every {LUMP_SECTIONS} sections: {BRANCHES} skin r||l and {BRANCHES} dielectric r-c branches",
        f".subckt bus txp txn {ports} vtt vss",
    ]
    return "\n".join(head + net.lines + [".ends bus", ""]), net.element_count()


def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 5e9, 500)
    figure, axis = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for name, style in (("ss", "-"), ("tt", "--"), ("ff", ":")):
        kc, kl, term = corner_terms(name)
        voltages = node_voltages(freq, kc, kl, term, term)
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(voltages[f"c{MODULES}"])), "C0" + style,
                  label=f"through to C8, {name}")
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(voltages[f"m{MODULES}"])), "C3" + style,
                  label=f"coupled to module 8, {name}")
    axis.axvline(LOSS_FREQ_HZ / 1e9, color="0.6", lw=0.8)
    axis.annotate("800 MHz: the 4 dB loss row", (LOSS_FREQ_HZ / 1e9, -14), xytext=(4, 0), textcoords="offset points",
                  fontsize=7, color="0.4")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain from the controller's pads (dB)")
    axis.set_title("channel model, 200 fF pads, rppd terminations (python -m model.channel)", fontsize=8)
    axis.set_ylim(-45, 2)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="write the bus subcircuit here")
    parser.add_argument("--plot", help="write the loss plot here")
    args = parser.parse_args()
    for name in corners.corners():
        kc, kl, _ = corner_terms(name)
        print(f"{name}: loss {corner_loss_db(name):.3f} dB, interface reflection {interface_reflection(kc, kl):.3f}")
        time, pulses = coupled_pulses(name, EDGES_S.values())
        for label, rise in EDGES_S.items():
            found = [pulse_peak_and_ripple_v(time, pulses[(module, rise)]) for module in range(1, MODULES + 1)]
            peaks = " ".join(f"{peak * 1e3:.1f}" for peak, _ in found)
            ripples = " ".join(f"{ripple * 1e3:.2f}" for _, ripple in found)
            print(f"  {label} edge: pulse at modules 1-8 {peaks} mV; ripple {ripples} mV")
    if args.netlist:
        text, count = netlist_text()
        pathlib.Path(args.netlist).write_text(text)
        print(f"elements = {count}")
    if args.plot:
        plot_loss(args.plot)


if __name__ == "__main__":
    main()
