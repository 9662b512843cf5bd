from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
BEHAVIOURAL_LIBRARY = MODEL / "blocks_behav.spice"
OSCILLATOR_LIBRARY = MODEL.parent / "build" / "osdi" / "vco.osdi"


def load_oscillator():
    """Deck lines that load the compiled oscillator before the netlist is read. The decks load
    it themselves, so that a configuration need not name a build product that a fresh clone
    lacks."""
    return [".control", f"pre_osdi {OSCILLATOR_LIBRARY}", ".endc", ""]
SWAPPABLE = ("refbuf", "pfd", "cp", "lpf", "sh", "bias", "window")

# REFERENCE
REF_PERIOD = 4e-9
REF_EDGE = 50e-12
REF_SOURCE_OHMS = 50
REF_START = 1.5e-9              # first rising edge of the bench source
PFD_ENABLE = 0.5e-9             # PFD held off until then so its flops start cleared

SAVED = ("ref", "fb", "vtune", "c1", "filter", "phase", "freq")


@dataclass
class Oscillator:
    """Behavioural oscillator and dividers, fitted at one band code."""
    f0: float                   # Hz at vcenter
    vcenter: float
    k1: float                   # Hz/V
    k2: float = 0.0
    k3: float = 0.0
    vlow: float = 0.3
    vhigh: float = 0.9
    code: int = 16
    fstep: float = 31e6
    delay: float = 0.0          # divider chain, tank crossing to fb at VDD/2
    ratio: int = 24
    sharpness: float = 30.0

    def frequency(self, vtune):
        v = np.clip(np.asarray(vtune, dtype=float), self.vlow, self.vhigh)
        x = v - self.vcenter
        base = self.f0 + self.k1 * x + self.k2 * x ** 2 + self.k3 * x ** 3
        return base + self.kvco(v) * (np.asarray(vtune, dtype=float) - v)

    def kvco(self, vtune):
        x = np.clip(np.asarray(vtune, dtype=float), self.vlow, self.vhigh) - self.vcenter
        return self.k1 + 2 * self.k2 * x + 3 * self.k3 * x ** 2

    def vtune_for(self, target_hz):
        """Tuning voltage inside vlow..vhigh where the fitted curve meets target_hz."""
        grid = np.linspace(self.vlow, self.vhigh, 2001)
        above = self.frequency(grid) >= target_hz
        changes = np.flatnonzero(above[:-1] != above[1:])
        if changes.size != 1:
            raise ValueError(f"fitted curve meets {target_hz / 1e9:.4f} GHz {changes.size} times "
                             f"between {self.vlow} and {self.vhigh} V")
        low, high = grid[changes[0]], grid[changes[0] + 1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if (self.frequency(middle) >= target_hz) == (self.frequency(low) >= target_hz):
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def model_card(self, phase0, name="vco_fit"):
        return (f".model {name} vco f0={self.f0:.9g} vcenter={self.vcenter:.6g} k1={self.k1:.6g} "
                f"k2={self.k2:.6g} k3={self.k3:.6g} vlow={self.vlow:.4g} vhigh={self.vhigh:.4g} "
                f"code_fit={self.code} fstep={self.fstep:.6g} ratio={self.ratio} "
                f"delay={self.delay:.6g} phase0={phase0:.9f} sharpness={self.sharpness:g}")



@dataclass
class BankOscillator:
    """Behavioural oscillator over the whole bank, 1/f^2 = P(code) + Q(vtune) at 27 C."""
    p0: float                   # s^2, at code 0 and vcenter
    p1: float                   # s^2 per code
    p2: float                   # s^2 per code^2
    vcenter: float
    q1: float                   # s^2/V
    q2: float = 0.0
    q3: float = 0.0
    vlow: float = 0.35
    vhigh: float = 0.85
    slope_low: float = None     # s^2/V below vlow, the cubic's end tangent when None
    slope_high: float = None
    tcf1: float = 0.0           # centre frequency, relative, per volt of temp
    tcf2: float = 0.0
    tck1: float = 0.0           # tuning swing, relative, per volt of temp
    tck2: float = 0.0
    delay: float = 0.0          # divider chain, tank crossing to fb at VDD/2
    ratio: int = 24
    sharpness: float = 30.0
    gain_code: float = 0.0      # relative change of Q per code away from code_ref
    gain_code2: float = 0.0     # relative change of Q per code^2 away from code_ref
    code_ref: float = 0.0       # the code whose whole tuning curve sets Q
    p_msb: float = 0.0          # s^2 that bit 4 adds beyond the quadratic, the carry from 15 to 16
    p_bit3: float = 0.0         # s^2 that bit 3 adds beyond the quadratic

    def __post_init__(self):
        if not self.vhigh > self.vlow:
            raise ValueError(f"vhigh {self.vhigh} V is not above vlow {self.vlow} V")
        if self.slope_low is None:
            self.slope_low = self._cubic_slope(self.vlow - self.vcenter)
        if self.slope_high is None:
            self.slope_high = self._cubic_slope(self.vhigh - self.vcenter)

    def _cubic(self, x):
        return self.q1 * x + self.q2 * x ** 2 + self.q3 * x ** 3

    def _cubic_slope(self, x):
        return self.q1 + 2 * self.q2 * x + 3 * self.q3 * x ** 2

    def centre(self, code):
        """P(code), 1/f^2 at vcenter."""
        code = np.asarray(code, dtype=float)
        bit3 = np.floor(code + 0.5) % 16 >= 8
        return self.p0 + self.p1 * code + self.p2 * code ** 2 + self.p_msb * (code >= 15.5) + self.p_bit3 * bit3

    def tuning(self, vtune):
        """(Q, dQ/dvtune) with the linear continuations beyond vlow and vhigh."""
        v = np.asarray(vtune, dtype=float)
        x = np.clip(v, self.vlow, self.vhigh) - self.vcenter
        q = self._cubic(x)
        slope = self._cubic_slope(x)
        below, above = v < self.vlow, v > self.vhigh
        q = np.where(below, q + self.slope_low * (v - self.vlow), q)
        q = np.where(above, q + self.slope_high * (v - self.vhigh), q)
        slope = np.where(below, self.slope_low, np.where(above, self.slope_high, slope))
        return q, slope

    def swing(self, code):
        """Scale of Q at code, 1 at code_ref."""
        offset = np.asarray(code, dtype=float) - self.code_ref
        return 1 + self.gain_code * offset + self.gain_code2 * offset ** 2

    def frequency(self, code, vtune, temp_v=0.0):
        centre = self.centre(code)
        q, _ = self.tuning(vtune)
        # floored as in vco.va
        inverse = np.maximum(centre + self.swing(code) * q, 0.25 * centre)
        x = np.asarray(temp_v, dtype=float)
        fc = 1 / np.sqrt(centre)
        return (fc * (1 + self.tcf1 * x + self.tcf2 * x ** 2)
                + (1 / np.sqrt(inverse) - fc) * (1 + self.tck1 * x + self.tck2 * x ** 2))

    def kvco(self, code, vtune, temp_v=0.0):
        centre = self.centre(code)
        q, slope = self.tuning(vtune)
        swing = self.swing(code)
        inverse = centre + swing * q
        x = np.asarray(temp_v, dtype=float)
        gain = -0.5 * swing * slope * inverse ** -1.5
        gain = np.where(inverse > 0.25 * centre, gain, 0.0)
        return gain * (1 + self.tck1 * x + self.tck2 * x ** 2)

    def vtune_for(self, code, target_hz, temp_v=0.0, low=None, high=None):
        """Tuning voltage between low and high (vlow and vhigh by default) where code meets target_hz."""
        low = self.vlow if low is None else low
        high = self.vhigh if high is None else high
        f_low = float(self.frequency(code, low, temp_v))
        f_high = float(self.frequency(code, high, temp_v))
        if not f_low <= target_hz <= f_high:
            raise ValueError(f"code {code} spans {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz from {low:.3f} "
                             f"to {high:.3f} V, not {target_hz / 1e9:.4f} GHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if float(self.frequency(code, middle, temp_v)) < target_hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def model_card(self, phase0, name="vco_bank"):
        values = {"p0": self.p0, "p1": self.p1, "p2": self.p2, "vcenter": self.vcenter, "q1": self.q1,
                  "q2": self.q2, "q3": self.q3, "vlow": self.vlow, "vhigh": self.vhigh,
                  "slope_low": self.slope_low, "slope_high": self.slope_high, "tcf1": self.tcf1,
                  "tcf2": self.tcf2, "tck1": self.tck1, "tck2": self.tck2, "delay": self.delay,
                  "gain_code": self.gain_code, "gain_code2": self.gain_code2, "code_ref": self.code_ref,
                  "p_msb": self.p_msb, "p_bit3": self.p_bit3}
        text = " ".join(f"{key}={value:.10g}" for key, value in values.items())
        return (f".model {name} vco bank=1 {text} ratio={self.ratio} phase0={phase0:.9f} "
                f"sharpness={self.sharpness:g}")

def fit_tuning_curve(vtunes, frequencies, code, vcenter=None, degree=3):
    """Least-squares polynomial of frequency in (vtune - vcenter); returns an Oscillator."""
    v = np.asarray(vtunes, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if v.size != f.size:
        raise ValueError(f"{v.size} tuning voltages but {f.size} frequencies")
    if v.size < 2 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)):
        raise ValueError("tuning curve needs at least two finite points")
    degree = min(degree, v.size - 1)
    vcenter = float(np.mean(v)) if vcenter is None else vcenter
    coefficients = np.polynomial.polynomial.polyfit(v - vcenter, f, degree)
    coefficients = np.concatenate([coefficients, np.zeros(4 - coefficients.size)])
    return Oscillator(f0=coefficients[0], vcenter=vcenter, k1=coefficients[1], k2=coefficients[2],
                      k3=coefficients[3], vlow=float(v.min()), vhigh=float(v.max()), code=int(code))


@dataclass
class Settling:
    oscillator: Oscillator
    vstart: float               # filter, C1 and hold node at time zero
    start_error: float          # s, positive when fb lags ref at the PFD
    stop: float
    vdd: float = 1.2
    ref_delay: float = 30e-12   # ref source 50% crossing to refbuf output at VDD/2
    transistor: tuple = ()
    max_step: float = 50e-12
    block_parameters: dict = field(default_factory=dict)
    vtune_load: float = 0.0     # F, varactor source/drain load that the behavioural core lacks
    vtune_load_basis: str = ""

    def first_ref_crossing(self):
        return REF_START + REF_EDGE / 2 + self.ref_delay

    def phase0(self):
        """Initial divided phase that puts the first fb edge start_error after the first ref edge."""
        osc = self.oscillator
        fdiv = float(osc.frequency(self.vstart)) / osc.ratio
        first_fb = self.first_ref_crossing() + self.start_error
        return (-fdiv * (first_fb - osc.delay)) % 1.0


def _block(kind, instance, ports, transistor, parameters):
    name = kind if kind in transistor else f"{kind}_behav"
    extra = ""
    if kind not in transistor and parameters.get(kind):
        extra = " " + " ".join(f"{key}={value:.6g}" for key, value in parameters[kind].items())
    return f"X{instance} {' '.join(ports)} {name}{extra}"


def deck(run, data_file="settling.dat"):
    """Deck body for simrun.run: bench sources, the seven blocks and the fitted oscillator."""
    unknown = set(run.transistor) - set(SWAPPABLE)
    if unknown:
        raise ValueError(f"no such swappable block: {sorted(unknown)}")
    osc = run.oscillator
    bits = [run.vdd if (osc.code >> k) & 1 else 0.0 for k in range(5)]
    width = REF_PERIOD / 2 - REF_EDGE
    t, p = run.transistor, run.block_parameters

    lines = load_oscillator() + [
        f'.include "{BEHAVIOURAL_LIBRARY}"',
        "",
        "* SUPPLIES AND STATIC CONTROLS",
        f"Vdd vdd 0 {run.vdd}",
        "Vtemp temp 0 0",
        "Vpreset preset 0 0",
        f"Vtrim1 trim1 0 {run.vdd}",
        "Vtrim0 trim0 0 0",
        f"Vpfd_en pfd_en 0 PWL(0 0 {PFD_ENABLE:.4g} 0 {PFD_ENABLE + REF_EDGE:.4g} {run.vdd})",
    ]
    lines += [f"Vb{k} b{k} 0 {bits[k]}" for k in range(5)]

    lines += [
        "",
        "* REFERENCE",
        f"Vref ref_source 0 PULSE(0 {run.vdd} {REF_START:.4g} {REF_EDGE:.4g} {REF_EDGE:.4g} "
        f"{width:.6g} {REF_PERIOD:.6g})",
        f"Rref_source ref_source ref_in {REF_SOURCE_OHMS}",
        "",
        "* LOOP",
        _block("refbuf", "refbuf", ["vdd", "0", "ref_in", "ref"], t, p),
        _block("pfd", "pfd", ["vdd", "0", "ref", "fb", "pfd_en", "up", "upb", "dn", "dnb"], t, p),
        _block("cp", "cp", ["vdd", "0", "up", "upb", "dn", "dnb", "filter", "ib_cp", "trim0", "trim1",
                            "vdd"], t, p),
        _block("lpf", "lpf", ["vdd", "0", "filter", "c1", "preset"], t, p),
        _block("sh", "sh", ["vdd", "0", "filter", "ref", "vtune", "preset"], t, p),
        _block("window", "window", ["vdd", "0", "c1", "vl", "vh", "win_hi", "win_lo"], t, p),
        _block("bias", "bias", ["vdd", "0", "vdd", "vmid", "vl", "vh", "vg0", "vg1", "vg2", "ib_tail",
                                "ib_cp", "ib_div1", "ib_div2", "ib_obuf"], t, p),
        "",
        "* OSCILLATOR AND DIVIDERS",
        "Nvco vtune temp b0 b1 b2 b3 b4 vdd 0 fb phase freq vco_fit",
        osc.model_card(run.phase0()),
        "",
        "* LOADS OF BLOCKS LEFT OUT",
        "* Diode NMOS stand-ins for the tail, divider and buffer mirrors, 100 uA each.",
    ]
    for pin in ("ib_tail", "ib_div1", "ib_div2", "ib_obuf"):
        lines.append(f"XM{pin}_diode {pin} {pin} 0 0 sg13_lv_nmos w=4u l=1u ng=2")
    lines += [
        "Cw_fb_wire fb 0 10f          $ pwin clock pins and 100 um of wire from div6",
        "Cw_ref_pwin ref 0 5f         $ pwin flop clock pin and its share of the ref route",
    ]
    if run.vtune_load > 0:
        lines.append(f"Cw_vtune_varactors vtune 0 {run.vtune_load:.4g}    $ {run.vtune_load_basis}")
    lines += [
        "",
        "* START IN PRESET STATE",
        f".ic v(filter)={run.vstart:.6f} v(c1)={run.vstart:.6f} v(vtune)={run.vstart:.6f}",
        "",
        "* The default trtol places PFD and pump edges only to about one 18 ps step, which makes",
        "* the pump's charge against phase error bumpy and can hold the loop on a plateau.",
        ".options method=trap trtol=1",
        f".tran 1p {run.stop:.6g} 0 {run.max_step:.4g}",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({name})" for name in SAVED),
        "run",
        f"wrdata {data_file} " + " ".join(f"v({name})" for name in SAVED),
        ".endc",
    ]
    return "\n".join(lines)
