import argparse
import json
import sys
from pathlib import Path

import numpy as np

from sampling_clock import bench, ngspice, supply, waveform
from sampling_clock.ngspice import NgspiceError

BOLTZMANN = 1.380649e-23
VCO_HZ = 1.44e9
OUTPUT_HZ = 720e6
BAND = (10e3, 20e6)
STEP = 1 / (200 * VCO_HZ)

# Impulse sensitivity from charge kicks into vco_p
FIRST_KICK = 80e-9      # tank amplitude within 3 % of its final value; the drift left in frequency is fitted out
KICKS = 20
SPACING = 10            # VCO cycles from one kick to the next
SETTLE = 5              # cycles skipped after a kick while the amplitude recovers
KICK_AMPS = 6e-3        # triangle of 14 ps, 42 fC, about 1 % of the tank charge
KICK_HALF = 7e-12
HARMONICS = 3

# Quiet rail sensitivity from a current injected into vddc
RAIL_START = 30e-9      # ring locked and vddc past its load step
RAIL_HZ = 40e6
RAIL_AMPS = 1e-3
RAIL_PERIODS = 2.2
# The rail term is a few thousandths of a picosecond in the jitter, so 50 steps a cycle serve. The worst edge
# moved by 0.3 % against 100 steps a cycle, and the printed jitter not at all.
RAIL_STEP = 1 / (50 * VCO_HZ)

BIAS_POINTS = 16
SWEEP = "dec 5 1e3 1.44e9"

# Coil of spice/coil.spice
COIL_HENRY = 4e-9
COIL_Q = 10

# 45 MHz crystal oscillator assumed for the reference
REFERENCE_DBC_1KHZ = -130.0
REFERENCE_FLOOR_DBC = -160.0


class NoiseError(Exception):
    pass


# DECKS

def kick_times(period):
    times = FIRST_KICK + np.arange(KICKS) * SPACING * period
    # Each kick lands a further 1/KICKS of a cycle later, so the kicks sweep the whole cycle once.
    return times + np.arange(KICKS) / KICKS * period


def kick_source(times):
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_HALF:.6e} {KICK_AMPS}", f"{start + 2 * KICK_HALF:.6e} 0"]
    return f"Ikick 0 vco_p_a PWL({' '.join(points)})"


def kick_deck(header, cells, vdd, band, table, vctrl=supply.VCTRL):
    period = 1 / VCO_HZ
    kicks = kick_times(period)
    stop = kicks[-1] + SPACING * period
    lines = [
        "Charge kicks into the VCO tank",
        header.rstrip(),
        *supply.includes(cells),
        "",
        f"Vdd vdd 0 {vdd}",
        "",
        *supply.oscillator("a", "vdd", band, vctrl),
        *supply.divider("a", "vdd", "vco_p_a", "vco_n_a", outputs=False),
        "* KICKS",
        kick_source(kicks),
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        "save v(vco_p_a) v(vco_n_a)",
        f"tran {STEP:.4e} {stop:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} v(vco_p_a) v(vco_n_a)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", kicks


def rail_deck(header, cells, vdd, band, table, vctrl=supply.VCTRL):
    """The ILFD, taps and buffers behind the VCO, with a current ripple into vddc once they have started."""
    stop = RAIL_START + RAIL_PERIODS / RAIL_HZ
    vectors = "v(vco_p_a) v(vco_n_a) v(vddc_a) " + " ".join(f"v({name}_a)" for name in waveform.PHASES)
    lines = [
        "Current ripple on the quiet rail",
        header.rstrip(),
        *supply.includes(cells),
        "",
        f"Vdd vdd 0 {vdd}",
        "",
        *supply.oscillator("a", "vdd", band, vctrl),
        *supply.divider("a", "vdd", "vco_p_a", "vco_n_a"),
        "* RAIL RIPPLE",
        f"Irail 0 vddc_a SIN(0 {RAIL_AMPS} {RAIL_HZ} {RAIL_START:.6e})",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        f"save {vectors} i(Vrail_a)",
        f"tran {RAIL_STEP:.4e} {stop:.6e}",
        "let rail_current_a = 0",
        f"meas tran rail_current_a avg i(Vrail_a) from={RAIL_START / 2:.6e} to={RAIL_START:.6e}",
        "if rail_current_a = 0",
        "  echo rail_current_a = failed",
        "else",
        "  echo rail_current_a = $&rail_current_a",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_deck(header, cells, vdd, band, points, vctrl=supply.VCTRL):
    """The VCO without its coil, with both tank nodes held at each bias point of the cycle in turn. The current
    noise into the holding sources is read alone and summed, which gives both spectra and their correlation."""
    lines = [
        "Tank current noise at the bias points of the VCO cycle",
        header.rstrip(),
        cells.rstrip(),
        "",
        f"Vdd vdd 0 {vdd}",
        "Ren vdd en 1k",
    ]
    for bit in range(3):
        lines += supply.level(f"b{bit}", band >> bit & 1, "vdd")
    lines += [
        "Xbias vdd 0 en icp vtail vvar1 vvar2 vvar3 vpreset bias",
        "Xpump icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 "
        "nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0",
        f"Vctl vctrl 0 {vctrl}",
        "Xvco vdd 0 vctrl b0 b1 b2 vtail vvar1 vvar2 vvar3 vco_p vco_n vco",
        f"Vp vco_p 0 {points[0][0]}",
        f"Vn vco_n 0 {points[0][1]}",
        "* current sense, noiseless",
        "Hp ip 0 Vp 1",
        "Hn in 0 Vn 1",
        "Hsum1 isum imid Vp 1",
        "Hsum2 imid 0 Vn 1",
        "* .noise needs an input source; this one drives nothing",
        "Vnoise nin 0 dc 0 ac 1",
        "Rnoise nin 0 1k",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    plot = 0
    for index, (positive, negative) in enumerate(points):
        lines += [f"alter Vp dc = {positive:.6f}", f"alter Vn dc = {negative:.6f}"]
        for output in ("ip", "in", "isum"):
            plot += 1
            lines += [f"noise v({output}) Vnoise {SWEEP}", f"setplot noise{2 * plot - 1}",
                      f"wrdata noise_bias_{index}_{output}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(header, cells, vdd, rail_ohm, vctrl=supply.VCTRL):
    """Pump with both currents on into vctrl held by a source, as during the reset overlap of the PFD, and the quiet
    rail with a resistor that draws the current measured in the rail run."""
    lines = [
        "Pump output current noise with UP and DN on",
        header.rstrip(),
        cells.rstrip(),
        "",
        f"Vdd vdd 0 {vdd}",
        "",
        "* PUMP",
        "Ren vdd en 1k",
        "Xbias vdd 0 en icp vtail vvar1 vvar2 vvar3 vpreset bias",
        f"Vup up 0 {vdd}",
        "Vupb upb 0 0",
        f"Vdn dn 0 {vdd}",
        "Vdnb dnb 0 0",
        f"Vloop loop_en 0 {vdd}",
        "Xcp vdd 0 up upb dn dnb loop_en icp vpreset vctrl cp",
        f"Vctl vctrl 0 {vctrl}",
        "Hcp icp_noise 0 Vctl 1",
        "Vnoise nin 0 dc 0 ac 1",
        "Rnoise nin 0 1k",
        "",
        "* QUIET RAIL",
        "Xrail vdd 0 vddc_cell vddc",
        "Vrail vddc_cell vddc 0",
        f"Rload vddc 0 {rail_ohm:.4g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(icp_noise) Vnoise dec 5 1e3 1e8",
        "setplot noise1",
        "wrdata noise_pump.txt onoise_spectrum",
        "noise v(vddc) Vnoise dec 5 1e3 1e8",
        "setplot noise3",
        "wrdata noise_vddc.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# IMPULSE SENSITIVITY

def kick_steps(edges, kicks, period, settle=SETTLE):
    """Phase step of each kick in radians (an advance is positive) and the kick's place in the cycle (0 at the rising
    zero crossing of vco_p - vco_n). One quadratic with a step at the kick is fitted through the edges before and after
    it, so that a frequency still drifting linearly is not read as a step."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 * HARMONICS + 2:
        raise NoiseError(f"{len(kicks)} kicks are too few to fit {HARMONICS} harmonics")
    count = np.arange(len(edges), dtype=float)
    bounds = np.append(kicks, kicks[-1] + SPACING * period)
    phases, steps = [], []
    for index, kick in enumerate(kicks):
        begin = kicks[index - 1] + settle * period if index else kick - (SPACING - settle) * period
        before = (edges > begin) & (edges < kick)
        after = (edges > kick + settle * period) & (edges < bounds[index + 1])
        if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
            raise NoiseError(f"the kick at {kick:.6g} s has {np.count_nonzero(before)} edges before and "
                             f"{np.count_nonzero(after)} after it, at least 4 each are needed")
        used = before | after
        cycles = (edges[used] - kick - KICK_HALF) / period
        design = np.column_stack([np.ones_like(cycles), cycles, cycles ** 2, after[used]])
        solution, *_ = np.linalg.lstsq(design, count[used], rcond=None)
        step = solution[3]
        phases.append(solution[0] % 1.0)
        steps.append(2 * np.pi * (step - np.round(step)))
    return np.array(phases), np.array(steps)


def fit_isf(phases, sensitivity, harmonics=HARMONICS):
    """Fourier coefficients (a0, a1, b1, a2, b2, ...) of the phase sensitivity against the place in the cycle."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or len(phases) < 2 * harmonics + 2:
        raise NoiseError(f"{len(phases)} kicks cannot fit {harmonics} harmonics")
    if not np.all(np.isfinite(sensitivity)):
        raise NoiseError("a kick's phase step is not a number")
    coefficients, *_ = np.linalg.lstsq(isf_basis(phases, harmonics), sensitivity, rcond=None)
    return coefficients


def isf_basis(phases, harmonics=HARMONICS):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * harmonic * phases), np.sin(2 * np.pi * harmonic * phases)]
    return np.array(columns).T


def isf(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    return isf_basis(phases, (len(coefficients) - 1) // 2) @ coefficients


# READING SPECTRA

def read_spectrum(path):
    path = Path(path)
    try:
        rows = path.read_text().split("\n")
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot be read ({error})") from None
    rows = [row.split() for row in rows if row.strip()]
    if len(rows) < 3 or rows[0][0].lower() != "frequency":
        raise NoiseError(f"{path}: no frequency column, or no data")
    try:
        data = np.array([[float(row[0]), float(row[1])] for row in rows[1:] if len(row) == len(rows[0])])
    except ValueError:
        raise NoiseError(f"{path}: a row that is not numbers") from None
    if len(data) != len(rows) - 1:
        raise NoiseError(f"{path}: a row with other than {len(rows[0])} fields")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: a density that is not a finite positive number, or frequencies that do not rise")
    # ngspice writes the noise density in units per root hertz
    return data[:, 0], data[:, 1] ** 2


# SOURCES

def sources(header, cells, folder, band=None, vctrl=supply.VCTRL):
    """band and vctrl default to the corner's preset band and the pump's preset; the model can pass its lock point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner, vdd, temp = supply.settings(header)
    band = bench.PRESETS[corner]["band"] if band is None else band
    cpu = 0.0

    # kicks
    text, kicks = kick_deck(header, cells, vdd, band, "noise_kick.txt", vctrl)
    deck = folder / "noise_kick.sp"
    deck.write_text(text)
    cpu += ngspice.run(deck, folder).cpu_seconds
    try:
        times, columns = waveform.read_table(folder / "noise_kick.txt", ["v(vco_p_a)", "v(vco_n_a)"])
    except waveform.MeasurementError as error:
        raise NoiseError(str(error)) from None
    edges = supply.oscillator_edges(times, columns["v(vco_p_a)"], columns["v(vco_n_a)"])
    clean = edges[(edges > FIRST_KICK - SPACING / VCO_HZ) & (edges < kicks[0])]
    if len(clean) < 4:
        raise NoiseError("too few VCO edges before the first kick")
    period = float(np.mean(np.diff(clean)))
    phases, steps = kick_steps(edges, kicks, period)
    kick_charge = KICK_AMPS * KICK_HALF
    coefficients = fit_isf(phases, steps / kick_charge)
    residual = steps / kick_charge - isf(coefficients, phases)

    # bias points of the last clean cycle before the first kick
    start, end = clean[-2], clean[-1]
    at = start + (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS * (end - start)
    points = [(float(np.interp(moment, times, columns["v(vco_p_a)"])), float(np.interp(moment, times, columns["v(vco_n_a)"])))
              for moment in at]
    deck = folder / "noise_bias.sp"
    deck.write_text(bias_deck(header, cells, vdd, band, points, vctrl))
    cpu += ngspice.run(deck, folder).cpu_seconds
    spectra = {}
    for output in ("ip", "in", "isum"):
        rows = [read_spectrum(folder / f"noise_bias_{index}_{output}.txt") for index in range(BIAS_POINTS)]
        spectra[output] = np.array([density for _, density in rows])
    frequency = rows[0][0]

    # rail sensitivity of every output edge
    deck = folder / "noise_rail.sp"
    deck.write_text(rail_deck(header, cells, vdd, band, "noise_rail.txt", vctrl))
    done = ngspice.run(deck, folder)
    cpu += done.cpu_seconds
    rail_current = ngspice.value(done.log, "rail_current_a")
    names = ["v(vco_p_a)", "v(vco_n_a)", "v(vddc_a)"] + [f"v({name}_a)" for name in waveform.PHASES]
    try:
        times, columns = waveform.read_table(folder / "noise_rail.txt", names)
    except waveform.MeasurementError as error:
        raise NoiseError(str(error)) from None
    rail_ohm = float(np.mean(columns["v(vddc_a)"][times >= RAIL_START / 2])) / rail_current
    judged = times >= RAIL_START
    times = times[judged]
    columns = {name: values[judged] for name, values in columns.items()}
    rail_fit = supply.modulation(times[::20], columns["v(vddc_a)"][::20], RAIL_HZ)
    if rail_fit["pp"] < 1e-4:
        raise NoiseError(f"the current ripple moved vddc by {rail_fit['pp'] * 1e3:.3g} mV pp, too little to read")
    reference = supply.oscillator_edges(times, columns["v(vco_p_a)"], columns["v(vco_n_a)"])
    edge_ps_per_v = {}
    for name in waveform.PHASES:
        for edge in ("rise", "fall"):
            crossing = waveform.crossings(times, columns[f"v({name}_a)"], vdd / 2, edge)
            moments, delay = supply.edge_delays(reference, crossing)
            fit = supply.modulation(moments, delay, RAIL_HZ)
            edge_ps_per_v[f"{name}_{edge}"] = fit["pp"] / rail_fit["pp"] * 1e12

    # pump and rail noise
    deck = folder / "noise_pump.sp"
    deck.write_text(pump_deck(header, cells, vdd, rail_ohm, vctrl))
    cpu += ngspice.run(deck, folder).cpu_seconds
    pump_frequency, pump_density = read_spectrum(folder / "noise_pump.txt")
    rail_frequency, rail_density = read_spectrum(folder / "noise_vddc.txt")

    return {
        "corner": corner,
        "temperature_k": temp + 273.15,
        "band": band,
        "vctrl_v": vctrl,
        "vco_hz": 1 / period,
        "isf": {
            "kick_coulomb": kick_charge,
            "phase": phases.tolist(),
            "rad_per_coulomb": (steps / kick_charge).tolist(),
            "coefficients": coefficients.tolist(),
            "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
        },
        "tank": {
            "frequency_hz": frequency.tolist(),
            "positive_a2_hz": spectra["ip"].tolist(),
            "negative_a2_hz": spectra["in"].tolist(),
            "sum_a2_hz": spectra["isum"].tolist(),
            "coil_parallel_ohm": COIL_Q * 2 * np.pi * VCO_HZ * COIL_HENRY,
        },
        "pump": {"frequency_hz": pump_frequency.tolist(), "on_a2_hz": pump_density.tolist()},
        "rail": {
            "frequency_hz": rail_frequency.tolist(),
            "v2_hz": rail_density.tolist(),
            "load_ohm": rail_ohm,
            "edge_ps_per_v": edge_ps_per_v,
        },
        "reference": {"dbc_at_1khz": REFERENCE_DBC_1KHZ, "floor_dbc": REFERENCE_FLOOR_DBC},
        "cpu_minutes": cpu / 60,
    }


# PHASE NOISE AT THE OUTPUTS

def vco_phase_psd(tank, coefficients, temperature):
    """Phase noise of the free-running VCO in rad^2/Hz, from the tank's current noise at each bias point weighted by the
    impulse sensitivity there. vco_n is taken to see the sensitivity of vco_p half a cycle later."""
    frequency = np.asarray(tank["frequency_hz"], dtype=float)
    positive = np.asarray(tank["positive_a2_hz"], dtype=float)
    negative = np.asarray(tank["negative_a2_hz"], dtype=float)
    total = np.asarray(tank["sum_a2_hz"], dtype=float)
    points = positive.shape[0]
    if positive.shape != negative.shape or positive.shape != total.shape or positive.shape[1] != len(frequency):
        raise NoiseError("the tank spectra do not share one frequency grid")
    place = (np.arange(points) + 0.5) / points
    weight_p = isf(coefficients, place)[:, None]
    weight_n = isf(coefficients, (place + 0.5) % 1.0)[:, None]
    cross = (total - positive - negative) / 2
    carrier = np.argmin(np.abs(frequency - VCO_HZ))

    # WHITE
    # Noise near the carrier and its harmonics folds to the offset, so the tank's spectrum at the carrier sets the
    # white level, averaged in power over the cycle.
    weighted = weight_p ** 2 * positive + weight_n ** 2 * negative + 2 * weight_p * weight_n * cross
    white = weighted[:, carrier].mean()
    coil = 4 * BOLTZMANN * temperature / tank["coil_parallel_ohm"] * np.mean((weight_p - weight_n) ** 2)

    # FLICKER
    # Low-frequency noise above the white level is one slow process per node whose strength follows the bias point,
    # so it is averaged in amplitude over the cycle. The part common to both nodes (the tail current) adds coherently.
    excess_p = np.sqrt(np.maximum(positive - positive[:, carrier:carrier + 1], 0))
    excess_n = np.sqrt(np.maximum(negative - negative[:, carrier:carrier + 1], 0))
    correlation = np.clip(cross / np.sqrt(np.maximum(positive * negative, 1e-300)), -1, 1)
    common = (weight_p * excess_p + weight_n * excess_n * correlation).mean(axis=0)
    alone = (weight_n * excess_n * np.sqrt(1 - correlation ** 2)).mean(axis=0)
    flicker = common ** 2 + alone ** 2

    keep = frequency < VCO_HZ / 10
    return frequency[keep], (white + coil + flicker[keep]) / (2 * np.pi * frequency[keep]) ** 2


def reference_psd(frequency, reference):
    """Crystal oscillator as a 1/f^2 slope through its 1 kHz figure down to its floor, in rad^2/Hz at 45 MHz."""
    single = 10 ** (reference["dbc_at_1khz"] / 10) * (1e3 / frequency) ** 2 + 10 ** (reference["floor_dbc"] / 10)
    return 2 * single


def interpolate(frequency, grid, psd):
    grid = np.asarray(grid, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if grid[0] > frequency[0] * 1.0001 or grid[-1] < frequency[-1] / 1.0001:
        raise NoiseError(f"a spectrum covers {grid[0]:.3g} to {grid[-1]:.3g} Hz, short of {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.maximum(psd, 1e-300))))


def integrate(frequency, psd):
    """Integral of a PSD taken as a power law between neighbouring points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if len(frequency) < 2 or frequency.shape != psd.shape:
        raise NoiseError("a spectrum needs at least two points on one grid")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and rise")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise NoiseError("a density that is not a finite positive number")
    low, high = frequency[:-1], frequency[1:]
    ratio = high / low
    slope = np.log(psd[1:] / psd[:-1]) / np.log(ratio)
    plain = np.abs(slope + 1) > 1e-9
    pieces = np.where(plain, psd[:-1] * low / np.where(plain, slope + 1, 1) * (ratio ** (slope + 1) - 1),
                      psd[:-1] * low * np.log(ratio))
    return float(np.sum(pieces))


def jitter(sources, params, open_loop_gain, points=400):
    for key in ("tank", "isf", "pump", "rail", "reference", "temperature_k"):
        if key not in sources:
            raise NoiseError(f"the noise sources have no '{key}'")
    frequency = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), points)
    gain = np.asarray(open_loop_gain(params, frequency), dtype=complex)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise NoiseError("the open-loop gain is not a finite array on the frequency grid")
    temperature = float(sources["temperature_k"])
    n = params.n
    icp = (params.icp_up_a + params.icp_dn_a) / 2
    duty = params.reset_overlap_s * params.ref_hz
    if not (icp > 0 and n > 0 and 0 < duty < 1):
        raise NoiseError(f"pump current {icp:.3g} A, division {n} and pump duty {duty:.3g} are not usable")
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2

    # loop filter and the VCO gain it implies
    s = 2j * np.pi * frequency
    series = params.r_ohm + 1 / (s * params.c1_f)
    impedance = series / (1 + s * params.c2_f * series)
    vco_per_volt = np.abs(gain * 2 * np.pi * n / (icp * impedance)) ** 2    # |2 pi Kvco / s|^2

    phase = {}
    grid, vco_open = vco_phase_psd(sources["tank"], sources["isf"]["coefficients"], temperature)
    phase["vco"] = interpolate(frequency, grid, vco_open) * high_pass

    # The pump adds noise only while both currents are on: white noise scales with the duty, flicker with its square.
    # The white level is the lowest point in the band, since the spectrum falls again above it with the node poles.
    pump_grid = np.asarray(sources["pump"]["frequency_hz"], dtype=float)
    pump_on = np.asarray(sources["pump"]["on_a2_hz"], dtype=float)
    floor = pump_on[pump_grid <= BAND[1]].min()
    pump_average = duty * floor + duty ** 2 * np.maximum(pump_on - floor, 0)
    pump = interpolate(frequency, pump_grid, pump_average)
    phase["pump"] = pump * (2 * np.pi / icp) ** 2 * n ** 2 * low_pass

    divider = params.c1_f / (params.c1_f + params.c2_f + s * params.r_ohm * params.c1_f * params.c2_f)
    phase["resistor"] = 4 * BOLTZMANN * temperature * params.r_ohm * np.abs(divider) ** 2 * vco_per_volt * high_pass

    phase["reference"] = reference_psd(frequency, sources["reference"]) * n ** 2 * low_pass

    # The ring, taps and buffers move with vddc; their edges carry its noise at the worst edge's sensitivity.
    rail = sources["rail"]
    worst = max(abs(value) for value in rail["edge_ps_per_v"].values()) * 1e-12
    rail_psd = interpolate(frequency, rail["frequency_hz"], rail["v2_hz"])
    output = {name: value / 4 for name, value in phase.items()}
    output["rail"] = rail_psd * worst ** 2 * (2 * np.pi * OUTPUT_HZ) ** 2

    radians = {name: np.sqrt(integrate(frequency, value)) for name, value in output.items()}
    total = np.sqrt(sum(value ** 2 for value in radians.values()))
    to_ps = 1e12 / (2 * np.pi * OUTPUT_HZ)
    return {
        "jitter_rms_ps": float(total * to_ps),
        "jitter_by_source_ps": {name: float(value * to_ps) for name, value in radians.items()},
        "frequency_hz": frequency,
        "phase_noise_dbc_hz": {name: 10 * np.log10(value / 2) for name, value in output.items()},
        "total_dbc_hz": 10 * np.log10(sum(output.values()) / 2),
        "estimate": "estimate from .noise and the impulse sensitivity function; ngspice devices are silent in transient",
    }


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for name, level in result["phase_noise_dbc_hz"].items():
        axes.semilogx(result["frequency_hz"], level, label=f"{name} ({result['jitter_by_source_ps'][name]:.2f} ps)")
    axes.semilogx(result["frequency_hz"], result["total_dbc_hz"], "k", linewidth=2, label=f"total ({result['jitter_rms_ps']:.2f} ps rms)")
    axes.set_xlabel("offset from 720 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise at the outputs by source (estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measured noise sources of the sampling clock at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/noise")
    parser.add_argument("--band", type=int, default=None, help="VCO band, the corner's preset by default")
    parser.add_argument("--vctrl", type=float, default=supply.VCTRL, help="held control voltage")
    arguments = parser.parse_args(argv)

    header, cells, folder = bench.setting(arguments.corner, arguments.out)

    try:
        found = sources(header, cells, folder, arguments.band, arguments.vctrl)
    except (NoiseError, supply.SupplyError, NgspiceError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    (folder / "noise_sources.json").write_text(json.dumps(found, indent=1))
    print(f"vco_hz = {found['vco_hz']:.6g}")
    print(f"isf_residual_rad_per_pc = {found['isf']['residual_rms'] * 1e-12:.4g}")
    print(f"cpu_minutes = {found['cpu_minutes']:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
