from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import loop

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
BAND = (100e3, 100e6)               # Hz, the jitter's integration range
GRID_POINTS = 400
ISF_HARMONICS = 5


# NGSPICE NOISE FILES

def read_noise(path):
    """(frequency, {vector: density}) from an ASCII raw file of ngspice's noise spectra, with
    `set sqrnoise`, so every density is in V^2/Hz (A^2/Hz behind a 1 Ohm transresistance).

    Vectors of one name are summed, because ngspice names both flicker sources of a PSP device
    alike. Any departure from the format raises.
    """
    path = Path(path)
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    position = 0
    while position < len(lines) and not lines[position].startswith("Variables:"):
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    if not header.get("Plotname", "").startswith("Noise Spectral Density"):
        raise ValueError(f"{path}: not a plot of noise spectra ({header.get('Plotname', 'no plot name')})")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if count < 2 or points < 1:
        raise ValueError(f"{path}: {count} variables and {points} points")

    names = []
    for line in lines[position + 1:position + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: variable line {line!r} out of order")
        names.append(words[1])
    position += 1 + count
    if position >= len(lines) or lines[position].strip() != "Values:":
        raise ValueError(f"{path}: no Values section after {count} variables")
    words = " ".join(lines[position + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    table = table[:, 1:]
    if names[0] != "frequency":
        raise ValueError(f"{path}: first vector {names[0]!r}, expected frequency")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise ValueError(f"{path}: a density is negative or not finite")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies are not positive and rising")
    spectra = {}
    for name, column in zip(names[1:], table[:, 1:].T):
        spectra[name] = spectra.get(name, 0.0) + column
    return frequency, spectra


def contributions(spectra):
    """{vector: (device, kind, density)} for ngspice's per-source vectors, kind "flicker" or
    "thermal".

    ngspice gives each element a vector of its total, onoise_ELEMENT, and one for each of its
    sources, onoise_ELEMENT_SOURCE, so a vector is a source when a shorter vector names its
    element. The device is the element's instance path less the element itself
    (n.xcore.x4.nsg13_lv_nmos belongs to xcore.x4, r.xcoil.rn to xcoil). Flicker and 1overf
    sources are flicker, every other source thermal.
    """
    names = {name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"}
    found = {}
    for name in names:
        element, _, source = name.rpartition("_")
        while element and element not in names:
            element, _, rest = element.rpartition("_")
            source = f"{rest}_{source}"
        if not element or element == "onoise":
            continue
        parts = element[len("onoise_"):].split(".")
        device = ".".join(parts[1:-1]) or parts[-1]
        kind = "flicker" if source in ("flicker", "1overf") else "thermal"
        found[name] = (device, kind, np.asarray(spectra[name], dtype=float))
    if not found:
        raise ValueError("no per-source noise vectors; run the noise analysis with a points-per-summary count")
    # every source must be found, or a share of the noise would be dropped unseen
    if "onoise_spectrum" in spectra:
        total = sum(entry[2] for entry in found.values())
        if not np.allclose(total, spectra["onoise_spectrum"], rtol=1e-6, atol=0):
            raise ValueError("the noise sources found do not add up to the total output noise")
    return found


# IMPULSE SENSITIVITY

@dataclass(frozen=True)
class Sensitivity:
    """Phase shift per unit charge (rad/C) injected into tp at phase x (rad, zero at the rising
    zero crossing of tp - tn), as a Fourier series fitted to the kicks."""
    mean: float
    cosines: tuple
    sines: tuple

    def __post_init__(self):
        if len(self.cosines) != len(self.sines):
            raise ValueError(f"{len(self.cosines)} cosine and {len(self.sines)} sine terms")

    def __call__(self, phase):
        x = np.asarray(phase, dtype=float)
        value = np.full(x.shape, self.mean)
        for k, (a, b) in enumerate(zip(self.cosines, self.sines), start=1):
            value = value + a * np.cos(k * x) + b * np.sin(k * x)
        return value

    def rms(self):
        return float(np.sqrt(self.mean ** 2 + 0.5 * np.sum(np.square(self.cosines) + np.square(self.sines))))


def fit_sensitivity(phases, values, harmonics=ISF_HARMONICS):
    """Sensitivity through kicks at phases (rad) that shifted the phase by values (rad/C)."""
    x = np.asarray(phases, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("kick phases and phase shifts are unequal or not finite")
    if x.size < 2 * harmonics + 2:
        raise ValueError(f"{x.size} kicks cannot fix {harmonics} harmonics")
    wrapped = np.sort(np.mod(x, 2 * np.pi))
    largest_gap = np.max(np.diff(np.concatenate([wrapped, [wrapped[0] + 2 * np.pi]])))
    if largest_gap > 2 * np.pi / (harmonics + 1):
        raise ValueError(f"the kicks leave {np.degrees(largest_gap):.0f} degrees of the cycle uncovered")
    columns = [np.ones_like(x)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * x), np.sin(k * x)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)
    return Sensitivity(mean=float(solution[0]), cosines=tuple(solution[1::2]), sines=tuple(solution[2::2]))


# OSCILLATOR PHASE NOISE FROM BIAS POINTS

@dataclass
class BiasPoint:
    """.noise of the held tank at one phase of the cycle. For each output (p, n and sum: the
    currents into tp, into tn and into both) contributions() of the spectra at the carrier and
    over the low offsets."""
    phase: float
    carrier: dict = field(default_factory=dict)
    low_frequency: np.ndarray = None
    low: dict = field(default_factory=dict)


def _checked_points(points):
    if len(points) < 4:
        raise ValueError(f"{len(points)} bias points, need at least four over the cycle")
    for point in points:
        for table in (point.carrier, point.low):
            if set(table) != {"p", "n", "sum"}:
                raise ValueError(f"bias point at {point.phase:.3f} rad lacks one of the outputs p, n and sum")
    wrapped = np.sort(np.mod([point.phase for point in points], 2 * np.pi))
    steps = np.diff(np.concatenate([wrapped, [wrapped[0] + 2 * np.pi]]))
    if np.ptp(steps) > 0.01 * 2 * np.pi / len(points):
        raise ValueError("bias points are not evenly spread over the cycle")


def _carrier_density(table, vector):
    if vector not in table:
        return 0.0
    return float(np.ravel(table[vector][2])[0])


def oscillator_white(sensitivity, points, group_of):
    """{group: coefficient A (rad^2 Hz) of the free-running S_phi(f) = A / f^2} from the thermal
    sources at the carrier.

    A source feeds both tank nodes, so its cross term comes from the sum output, and the weight
    mean(|g_p h_p + g_n h_n|^2 S) is taken over the bias points, g_n being g_p half a cycle on.
    """
    _checked_points(points)
    totals = {}
    for point in points:
        g_p = float(sensitivity(point.phase))
        g_n = float(sensitivity(point.phase + np.pi))
        p, n, both = (point.carrier[key] for key in ("p", "n", "sum"))
        for vector in set(p) | set(n):
            device, kind, _ = p.get(vector) or n.get(vector)
            group = group_of(device)
            if kind != "thermal" or group is None:
                continue
            s_p, s_n = _carrier_density(p, vector), _carrier_density(n, vector)
            cross = 0.5 * (_carrier_density(both, vector) - s_p - s_n)
            weight = g_p ** 2 * s_p + g_n ** 2 * s_n + 2 * g_p * g_n * cross
            totals[group] = totals.get(group, 0.0) + weight / len(points)
    return {group: value / (2 * np.pi) ** 2 for group, value in totals.items()}


def oscillator_flicker(sensitivity, points, group_of):
    """{group: S_phi of the free-running flicker-driven phase noise on the low frequencies}.

    A flicker source is slow against the cycle, so its currents into tp and tn keep one sign
    each over the cycle and add coherently: S_phi = (mean of g_p a_p + g_n a_n)^2 / (2 pi f)^2,
    with a the signed root of each density. The sign of a_n against a_p comes from the sum
    output, summed over the cycle. Sources add in power.
    """
    _checked_points(points)
    frequency = np.asarray(points[0].low_frequency, dtype=float)
    if any(not np.array_equal(point.low_frequency, frequency) for point in points):
        raise ValueError("bias points differ in their low-frequency grids")
    vectors = {vector for point in points for output in ("p", "n") for vector, entry in point.low[output].items()
               if entry[1] == "flicker"}
    phases = np.array([point.phase for point in points])
    g_p = sensitivity(phases)[:, None]
    g_n = sensitivity(phases + np.pi)[:, None]
    zero = np.zeros_like(frequency)
    totals = {}
    for vector in sorted(vectors):
        entry = next(point.low[output][vector] for point in points for output in ("p", "n")
                     if vector in point.low[output])
        group = group_of(entry[0])
        if group is None:
            continue
        s_p, s_n, s_sum = (np.array([point.low[output][vector][2] if vector in point.low[output] else zero
                                     for point in points], dtype=float) for output in ("p", "n", "sum"))
        sign = 1.0 if np.sum(s_sum - s_p - s_n) >= 0 else -1.0
        effective = np.mean(g_p * np.sqrt(s_p) + sign * g_n * np.sqrt(s_n), axis=0)
        totals[group] = totals.get(group, 0.0) + effective ** 2 / (2 * np.pi * frequency) ** 2
    return totals


def tank_charge(frequency, inductance, amplitude):
    """Charge swing (C) of a tank node: the differential capacitance that resonates with the
    differential inductance at frequency, times the differential peak amplitude."""
    if not (frequency > 0 and inductance > 0 and amplitude > 0):
        raise ValueError("frequency, inductance and amplitude must be positive")
    return amplitude / ((2 * np.pi * frequency) ** 2 * inductance)


def leeson(offset, carrier, quality, power, temperature, noise_factor=1.0):
    """Leeson's single-sideband phase noise (1/Hz) without its flicker corner."""
    if not (quality > 0 and power > 0 and temperature > 0 and carrier > 0):
        raise ValueError("quality, power, temperature and carrier must be positive")
    offset = np.asarray(offset, dtype=float)
    return 2 * noise_factor * BOLTZMANN * temperature / power * (carrier / (2 * quality * offset)) ** 2


# SOURCES IN THE LOOP

def held_voltage(capacitance, temperature, f_ref, frequency):
    """One-sided density (V^2/Hz) of a kT/C sample taken once a reference period and held."""
    if not (capacitance > 0 and temperature > 0 and f_ref > 0):
        raise ValueError("capacitance, temperature and reference frequency must be positive")
    variance = BOLTZMANN * temperature / capacitance
    return 2 * variance / f_ref * np.sinc(np.asarray(frequency, dtype=float) / f_ref) ** 2


def sampled_timing(sigma, f_ref):
    """One-sided density (s^2/Hz) of a white timing error of rms sigma, once a reference period."""
    if not (sigma >= 0 and f_ref > 0):
        raise ValueError("timing rms must not be negative and the reference frequency must be positive")
    return 2 * sigma ** 2 / f_ref


def pulsed_density(frequency, sweep, density, duty, f_ref):
    """Mean density on frequency of a current noise, known as density on sweep, that flows only
    in a window of the share duty of each reference period.

    The window's harmonics fold the noise around each multiple of f_ref, with weights
    duty^2 sinc^2(k duty) that sum to duty. A white noise thus scales with the duty and a noise
    slow against the period with its square. The sum stops at the top of the sweep.
    """
    if not 0 < duty <= 1 or not f_ref > 0:
        raise ValueError(f"duty {duty} must lie in (0, 1] and the reference frequency must be positive")
    frequency = np.asarray(frequency, dtype=float)
    sweep = np.asarray(sweep, dtype=float)
    if np.any(frequency >= f_ref / 2):
        raise ValueError("the offsets must stay below half the reference frequency")
    harmonics = int(np.floor(sweep[-1] / f_ref - 0.5))
    if harmonics < 1:
        raise ValueError(f"a sweep to {sweep[-1]:g} Hz reaches no harmonic of {f_ref:g} Hz")
    total = duty ** 2 * on_grid(sweep, density, frequency)
    for k in range(1, harmonics + 1):
        weight = duty ** 2 * np.sinc(k * duty) ** 2
        for shifted in (k * f_ref - frequency, k * f_ref + frequency):
            total = total + weight * on_grid(sweep, density, shifted)
    return total


def edge_ramp(slope, swing):
    """Time (s) from the start of an edge's swing to its middle."""
    if not (slope > 0 and swing > 0):
        raise ValueError("an edge needs a positive slope and swing")
    return 0.5 * swing / slope


def edge_jitter(current_density, drive, ramp):
    """rms jitter (s) of an edge whose node is charged by the current drive (A) over ramp (s)
    and meanwhile integrates a white noise current (A^2/Hz). The node's capacitance drops out:
    the noise moves it by its charge over C and the drive by I ramp over C."""
    if not (current_density >= 0 and drive > 0 and ramp > 0):
        raise ValueError("edge noise needs a non-negative density and a positive drive and ramp")
    return float(np.sqrt(current_density * ramp / 2) / drive)


def edge_delay_density(current_density, drive, ramp):
    """Density (s^2/Hz) of an edge's delay under a current noise slow against the edge, which
    adds its charge over the ramp to that of the drive."""
    if not (drive > 0 and ramp > 0):
        raise ValueError("edge noise needs a positive drive and ramp")
    return np.asarray(current_density, dtype=float) * (ramp / drive) ** 2


# BUDGET

def grid(points=GRID_POINTS, band=BAND):
    return np.geomspace(band[0], band[1], points)


def integrate(frequency, density):
    """Integral over frequency of a density given on a rising grid, trapezoids in log f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("density and frequency grid are unequal or the grid does not rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density is negative or not finite")
    return float(np.trapezoid(density * frequency, np.log(frequency)))


def on_grid(frequency, spectrum, target):
    """A positive spectrum interpolated in log-log onto target, extended by its end slopes."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.size == 1:
        raise ValueError("one frequency gives no slope to extend")
    if np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError("spectrum is negative or not finite")
    if not np.any(spectrum > 0):
        return np.zeros(np.shape(target))
    floor = np.max(spectrum) * 1e-30 + 1e-300
    logs = np.log(np.maximum(spectrum, floor))
    x, target_log = np.log(frequency), np.log(np.asarray(target, dtype=float))
    inside = np.interp(target_log, x, logs)
    low = logs[0] + (target_log - x[0]) * (logs[1] - logs[0]) / (x[1] - x[0])
    high = logs[-1] + (target_log - x[-1]) * (logs[-1] - logs[-2]) / (x[-1] - x[-2])
    result = np.where(target_log < x[0], low, np.where(target_log > x[-1], high, inside))
    return np.exp(result)


@dataclass
class Budget:
    """Output phase noise by source (rad^2/Hz, one-sided) on frequency, and the carrier."""
    frequency: np.ndarray
    carrier: float
    sources: dict

    def total(self):
        return sum(self.sources.values())

    def jitter(self, names=None):
        """rms jitter (s) over the band, of the sources named or of all."""
        chosen = self.sources if names is None else {name: self.sources[name] for name in names}
        variance = integrate(self.frequency, sum(chosen.values()))
        return float(np.sqrt(variance) / (2 * np.pi * self.carrier))

    def shares(self):
        """{source: share of the jitter's variance in percent}."""
        total = integrate(self.frequency, self.total())
        if not total > 0:
            raise ValueError("the budget integrates to no noise")
        return {name: 100 * integrate(self.frequency, value) / total for name, value in self.sources.items()}


def combine(frequency, carrier, high_pass, low_pass, oscillator=None, timing=None, tuning=None, kvco=None):
    """Output phase noise by source.

    oscillator: {name: free-running S_phi} through high_pass (the oscillator's own noise),
    timing: {name: input-referred timing density, s^2/Hz} through low_pass as output time,
    tuning: {name: voltage density on the varactors, V^2/Hz} through kvco (Hz/V) and high_pass.
    high_pass and low_pass are the complex closed-loop transfers 1/(1+L) and L/(1+L) on frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    high = np.abs(np.asarray(high_pass)) ** 2
    low = np.abs(np.asarray(low_pass)) ** 2
    if high.shape != frequency.shape or low.shape != frequency.shape:
        raise ValueError("transfers and frequency grid are unequal")
    if not carrier > 0:
        raise ValueError("carrier must be positive")
    sources = {}
    for name, density in (oscillator or {}).items():
        sources[name] = np.asarray(density, dtype=float) * high
    for name, density in (timing or {}).items():
        sources[name] = (2 * np.pi * carrier) ** 2 * np.asarray(density, dtype=float) * low
    if tuning:
        if kvco is None or not kvco > 0:
            raise ValueError("tuning noise needs a positive Kvco")
        for name, density in tuning.items():
            sources[name] = (kvco / frequency) ** 2 * np.asarray(density, dtype=float) * high
    for name, density in sources.items():
        if density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"source {name} is not a finite non-negative density on the grid")
    return Budget(frequency=frequency, carrier=float(carrier), sources=sources)


def loop_transfers(parameters, frequency):
    """(1/(1+L), L/(1+L)) of the sampled loop at its fitted parameters."""
    low_pass = loop.closed_loop(parameters, frequency)
    return 1 - low_pass, low_pass


def kelvin(celsius):
    return celsius + CELSIUS
