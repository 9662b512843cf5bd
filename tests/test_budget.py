from pathlib import Path

import numpy as np
import pytest

import budget

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 6e9

# A noise file as ngspice writes it in ascii, with two points of each vector
NOISE_FILE = """Title: * noise case
Date: none
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 9
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	voltage^2-density
	2	onoise_n.xcore.x4.nsg13_lv_nmos	voltage^2-density
	3	onoise_n.xcore.x4.nsg13_lv_nmos_flicker	voltage^2-density
	4	onoise_n.xcore.x4.nsg13_lv_nmos_flicker	voltage^2-density
	5	onoise_n.xcore.x4.nsg13_lv_nmos_idid	voltage^2-density
	6	onoise_r.xcoil.rp	voltage^2-density
	7	onoise_r.xcoil.rp_thermal	voltage^2-density
	8	onoise_spectrum	voltage^2-density
Values:
 0	1.000000000000000e+06
	1.0e-20
	6.0e-24
	0.0e+00
	4.0e-24
	2.0e-24
	1.0e-24
	1.0e-24
	7.0e-24
 1	1.000000000000000e+09
	1.0e-20
	3.004e-24
	0.0e+00
	4.0e-27
	2.0e-24
	1.0e-24
	1.0e-24
	3.004e-24
"""


# JITTER OF KNOWN SPECTRA

def test_white_timing_through_a_one_pole_gives_its_integral():
    frequency = budget.grid()
    corner = 4e6
    density = 1e-33                 # s^2/Hz at the input
    low_pass = 1 / (1 + 1j * frequency / corner)
    result = budget.combine(frequency, CARRIER, np.zeros_like(low_pass), low_pass, timing={"white": np.full(frequency.shape, density)})
    expected = np.sqrt(density * corner * (np.arctan(100e6 / corner) - np.arctan(100e3 / corner)))
    assert result.jitter() == pytest.approx(expected, rel=2e-3)
    assert result.shares() == {"white": pytest.approx(100.0)}


def test_one_over_f_squared_gives_its_jitter():
    frequency = budget.grid()
    coefficient = 20.0              # rad^2 Hz, -110 dBc/Hz at 1 MHz
    result = budget.combine(frequency, CARRIER, np.ones(frequency.shape), np.zeros(frequency.shape),
                            oscillator={"free": coefficient / frequency ** 2})
    expected = np.sqrt(coefficient * (1 / 100e3 - 1 / 100e6)) / (2 * np.pi * CARRIER)
    assert result.jitter() == pytest.approx(expected, rel=2e-3)
    assert result.jitter() * 1e12 == pytest.approx(0.3750, abs=2e-3)


def test_shares_split_two_sources_in_both_orders():
    frequency = budget.grid()
    first, second = np.full(frequency.shape, 3e-33), np.full(frequency.shape, 1e-33)
    ones = np.ones(frequency.shape)
    for timing, big, small in (({"a": first, "b": second}, "a", "b"), ({"a": second, "b": first}, "b", "a")):
        shares = budget.combine(frequency, CARRIER, ones, ones, timing=timing).shares()
        assert shares[big] == pytest.approx(75.0)
        assert shares[small] == pytest.approx(25.0)


def test_tuning_noise_goes_through_kvco_and_the_high_pass():
    frequency = budget.grid()
    density = np.full(frequency.shape, 1e-16)
    high_pass = np.full(frequency.shape, 0.5)
    result = budget.combine(frequency, CARRIER, high_pass, np.zeros(frequency.shape), tuning={"hold": density}, kvco=2e8)
    assert result.sources["hold"] == pytest.approx((2e8 / frequency) ** 2 * 1e-16 * 0.25)
    with pytest.raises(ValueError):
        budget.combine(frequency, CARRIER, high_pass, high_pass, tuning={"hold": density})


def test_combine_refuses_a_negative_or_misplaced_density():
    frequency = budget.grid()
    ones = np.ones(frequency.shape)
    with pytest.raises(ValueError):
        budget.combine(frequency, CARRIER, ones, ones, timing={"bad": -ones})
    with pytest.raises(ValueError):
        budget.combine(frequency, CARRIER, ones[:-1], ones, timing={"a": ones})
    with pytest.raises(ValueError):
        budget.combine(frequency, CARRIER, ones, ones, timing={"a": ones[:-1]})


# NGSPICE NOISE FILES

def noise_file(folder, text=NOISE_FILE):
    path = folder / "noise.raw"
    path.write_text(text)
    return path


def test_noise_file_is_read_with_its_sources(tmp_path):
    frequency, spectra = budget.read_noise(noise_file(tmp_path))
    assert frequency == pytest.approx([1e6, 1e9])
    # the two flicker vectors of one PSP device add up
    assert spectra["onoise_n.xcore.x4.nsg13_lv_nmos_flicker"] == pytest.approx([4e-24, 4e-27])
    sources = budget.contributions(spectra)
    assert set(sources) == {"onoise_n.xcore.x4.nsg13_lv_nmos_flicker", "onoise_n.xcore.x4.nsg13_lv_nmos_idid",
                            "onoise_r.xcoil.rp_thermal"}
    assert sources["onoise_n.xcore.x4.nsg13_lv_nmos_flicker"][:2] == ("xcore.x4", "flicker")
    assert sources["onoise_n.xcore.x4.nsg13_lv_nmos_idid"][:2] == ("xcore.x4", "thermal")
    assert sources["onoise_r.xcoil.rp_thermal"][:2] == ("xcoil", "thermal")


def test_missing_noise_file_fails():
    with pytest.raises(OSError):
        budget.read_noise(CASES / "no_such_noise.raw")


def test_garbled_noise_file_fails(tmp_path):
    # cut short in its last point
    with pytest.raises(ValueError):
        budget.read_noise(noise_file(tmp_path, NOISE_FILE.replace("\t1.0e-24\n\t1.0e-24\n\t3.004e-24\n", "", 1)))
    # the integrated noise plot in place of the spectra
    with pytest.raises(ValueError):
        budget.read_noise(noise_file(tmp_path, NOISE_FILE.replace("Noise Spectral Density Curves - (V^2 or A^2)/Hz",
                                                                  "Integrated Noise - V^2 or A^2")))
    with pytest.raises(ValueError):
        budget.read_noise(noise_file(tmp_path, NOISE_FILE.replace("2.0e-24", "two", 1)))
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(ValueError):
        budget.read_noise(empty)


def test_sources_that_miss_the_total_fail(tmp_path):
    _, spectra = budget.read_noise(noise_file(tmp_path))
    spectra["onoise_spectrum"] = spectra["onoise_spectrum"] * 2
    with pytest.raises(ValueError):
        budget.contributions(spectra)
    with pytest.raises(ValueError):
        budget.contributions({"onoise_spectrum": np.ones(2), "inoise_spectrum": np.ones(2)})


# IMPULSE SENSITIVITY AND THE OSCILLATOR

def sinusoid(amplitude, mean=0.0):
    return budget.Sensitivity(mean=mean, cosines=(amplitude,), sines=(0.0,))


def bias_points(count, outputs):
    """Points evenly over the cycle with outputs(phase) giving {output: {vector: (device, kind, density)}}."""
    points = []
    for k in range(count):
        phase = 2 * np.pi * k / count
        tables = outputs(phase)
        points.append(budget.BiasPoint(phase=phase, carrier=tables, low_frequency=np.array([1e5, 1e6]), low=tables))
    return points


def test_sensitivity_fit_recovers_its_series():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    values = 0.2 + 3 * np.cos(phases) - 1.5 * np.sin(2 * phases)
    fitted = budget.fit_sensitivity(phases, values)
    assert fitted.mean == pytest.approx(0.2)
    assert fitted.cosines[0] == pytest.approx(3.0)
    assert fitted.sines[1] == pytest.approx(-1.5)
    assert fitted.rms() == pytest.approx(np.sqrt(0.04 + (9 + 2.25) / 2))
    with pytest.raises(ValueError):
        budget.fit_sensitivity(phases[:6], values[:6])
    with pytest.raises(ValueError):
        budget.fit_sensitivity(phases[:12] / 4, values[:12])


def test_white_source_into_one_node_weighs_with_the_mean_square():
    density = 1e-23
    points = bias_points(24, lambda phase: {key: {"v": ("xcoil", "thermal", np.array([density] * 2))} for key in ("p", "sum")}
                         | {"n": {}})
    white = budget.oscillator_white(sinusoid(1e12), points, lambda device: "tank")
    assert white["tank"] == pytest.approx(0.5e24 * density / (2 * np.pi) ** 2)


def test_differential_source_adds_both_nodes_coherently():
    density = 1e-23
    # into tp and out of tn: the sum output cancels
    tables = {"p": {"v": ("xcore.x4", "thermal", np.array([density] * 2))},
              "n": {"v": ("xcore.x4", "thermal", np.array([density] * 2))},
              "sum": {"v": ("xcore.x4", "thermal", np.array([0.0, 0.0]))}}
    points = bias_points(24, lambda phase: tables)
    white = budget.oscillator_white(sinusoid(1e12), points, lambda device: "pair")
    assert white["pair"] == pytest.approx(2e24 * density / (2 * np.pi) ** 2)
    # the same source into both nodes alike cancels, because g_n is g_p half a cycle on
    tables["sum"] = {"v": ("xcore.x4", "thermal", np.array([4 * density] * 2))}
    white = budget.oscillator_white(sinusoid(1e12), bias_points(24, lambda phase: tables), lambda device: "pair")
    assert white["pair"] == pytest.approx(0.0, abs=1e-12 * 2e24 * density)


def test_flicker_weighs_with_the_mean_of_the_sensitivity():
    density = np.array([1e-22, 1e-23])
    tables = {"p": {"f": ("xcore.x12", "flicker", density)}, "n": {}, "sum": {"f": ("xcore.x12", "flicker", density)}}
    sensitivity = sinusoid(3e12, mean=1e11)
    flicker = budget.oscillator_flicker(sensitivity, bias_points(24, lambda phase: tables), lambda device: "tail")
    expected = (1e11 * np.sqrt(density)) ** 2 / (2 * np.pi * np.array([1e5, 1e6])) ** 2
    assert flicker["tail"] == pytest.approx(expected)


def test_bias_points_must_cover_the_cycle_evenly():
    tables = {"p": {}, "n": {}, "sum": {}}
    points = bias_points(8, lambda phase: tables)
    points[3].phase += 0.3
    with pytest.raises(ValueError):
        budget.oscillator_white(sinusoid(1.0), points, lambda device: "tank")
    with pytest.raises(ValueError):
        budget.oscillator_white(sinusoid(1.0), bias_points(8, lambda phase: {"p": {}, "n": {}}), lambda device: "tank")


def test_tank_resistor_through_a_sinusoidal_sensitivity_is_leeson():
    inductance, amplitude, resistance, temperature = 1.8e-9, 0.6, 500.0, 300.0
    charge = budget.tank_charge(CARRIER, inductance, amplitude)
    # a kick into one node of a differential tank reaches half the differential mode
    sensitivity = sinusoid(0.5 / charge)
    single_ended = 8 * budget.BOLTZMANN * temperature / resistance
    tables = {key: {"r": ("xcoil", "thermal", np.array([single_ended] * 2))} for key in ("p", "n")}
    tables["sum"] = {"r": ("xcoil", "thermal", np.array([2 * single_ended] * 2))}
    white = budget.oscillator_white(sensitivity, bias_points(24, lambda phase: tables), lambda device: "tank")
    quality = resistance / (2 * np.pi * CARRIER * inductance)
    power = amplitude ** 2 / (2 * resistance)
    leeson = budget.leeson(1e6, CARRIER, quality, power, temperature)
    assert white["tank"] / 1e12 / 2 == pytest.approx(leeson, rel=1e-9)


# SOURCES IN THE LOOP

def test_pulsed_white_noise_scales_with_the_duty():
    sweep = np.geomspace(1e4, 2e10, 200)
    frequency = budget.grid()
    duty = 0.165
    mean = budget.pulsed_density(frequency, sweep, np.full(sweep.shape, 1e-22), duty, 250e6)
    assert mean == pytest.approx(duty * 1e-22, rel=0.03)


def test_pulsed_slow_noise_scales_with_the_square_of_the_duty():
    sweep = np.geomspace(1e4, 2e10, 200)
    slow = 1e-20 / (1 + (sweep / 1e6) ** 4)
    frequency = np.geomspace(1e4, 1e5, 5)
    duty = 0.165
    mean = budget.pulsed_density(frequency, sweep, slow, duty, 250e6)
    assert mean == pytest.approx(duty ** 2 * 1e-20, rel=0.01)
    with pytest.raises(ValueError):
        budget.pulsed_density(frequency, sweep, slow, 0.0, 250e6)


def test_held_sample_density_integrates_to_kt_over_c():
    frequency = np.linspace(1.0, 125e6, 20001)
    density = budget.held_voltage(0.6e-12, 398.15, 250e6, frequency)
    variance = np.trapezoid(density, frequency)
    # a held white sequence puts 0.774 of its variance below half the sample rate
    assert variance == pytest.approx(0.7737 * budget.BOLTZMANN * 398.15 / 0.6e-12, rel=2e-3)
    assert density[0] == pytest.approx(2 * budget.BOLTZMANN * 398.15 / 0.6e-12 / 250e6, rel=1e-6)


def test_sampled_timing_density():
    assert budget.sampled_timing(1e-13, 250e6) == pytest.approx(8e-35)
    with pytest.raises(ValueError):
        budget.sampled_timing(-1e-13, 250e6)


def test_edge_jitter_integrates_the_noise_over_the_ramp():
    # 1e-23 A^2/Hz over a 50 ps ramp of 100 uA
    jitter = budget.edge_jitter(1e-23, 100e-6, 50e-12)
    assert jitter == pytest.approx(np.sqrt(1e-23 * 50e-12 / 2) / 100e-6)
    assert jitter * 1e15 == pytest.approx(158.1, abs=0.1)
    assert budget.edge_jitter(1e-23, 200e-6, 50e-12) == pytest.approx(jitter / 2)
    assert budget.edge_jitter(4e-23, 100e-6, 50e-12) == pytest.approx(2 * jitter)
    with pytest.raises(ValueError):
        budget.edge_jitter(1e-23, -100e-6, 50e-12)
    assert budget.edge_ramp(1e10, 1.2) == pytest.approx(60e-12)
    with pytest.raises(ValueError):
        budget.edge_ramp(0.0, 1.2)


def test_edge_delay_density_of_a_slow_current():
    density = budget.edge_delay_density(np.array([1e-20]), 100e-6, 50e-12)
    assert density == pytest.approx([1e-20 * (50e-12 / 100e-6) ** 2])


def test_integrate_a_power_law():
    frequency = np.geomspace(1e5, 1e8, 400)
    assert budget.integrate(frequency, 1 / frequency ** 2) == pytest.approx(1e-5 - 1e-8, rel=1e-4)
    with pytest.raises(ValueError):
        budget.integrate(frequency[::-1], 1 / frequency ** 2)
    with pytest.raises(ValueError):
        budget.integrate(frequency, np.full(frequency.shape, np.nan))


def test_on_grid_extends_a_power_law():
    sweep = np.array([1e5, 1e6])
    spectrum = 1e-20 * (1e5 / sweep) ** 3
    assert budget.on_grid(sweep, spectrum, [1e4, 3e5, 1e7]) == pytest.approx(1e-20 * (1e5 / np.array([1e4, 3e5, 1e7])) ** 3)
