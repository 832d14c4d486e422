# ------------------------------------------------------------------------------
# test_noise.py  Noise integrals and precision figures on known spectra
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from alctac import noise

BOLTZMANN_T = 1.380649e-23 * 300.0
FREQ = np.logspace(4, 11, 141)


def integrator_psd(current_psd, cint, freq=FREQ):
    return current_psd / (2 * np.pi * freq * cint) ** 2


def lorentzian(resistance, capacitance, freq=FREQ):
    return 4 * BOLTZMANN_T * resistance / (1 + (2 * np.pi * freq * resistance * capacitance) ** 2)


# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------
def test_white_current_on_an_integrator():
    current_psd, cint, window = 1e-22, 640e-15, 6.6e-9
    variance = noise.windowed_noise(FREQ, integrator_psd(current_psd, cint), window)
    assert variance == pytest.approx(current_psd * window / (2 * cint**2), rel=0.01)


def test_integrator_noise_grows_with_the_window():
    psd = integrator_psd(1e-22, 640e-15)
    short, long = (noise.windowed_noise(FREQ, psd, window) for window in (3e-9, 6e-9))
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_white_voltage_counts_both_ends_of_the_window():
    level, window = 1e-17, 5e-9
    low, high = FREQ[0], FREQ[-1]
    exact = level * (2 * (high - low) - (math.sin(2 * math.pi * high * window) - math.sin(2 * math.pi * low * window)) / (math.pi * window))
    assert noise.windowed_noise(FREQ, np.full(FREQ.shape, level), window) == pytest.approx(exact, rel=1e-3)
    assert noise.total_noise(FREQ, np.full(FREQ.shape, level)) == pytest.approx(level * (high - low), rel=1e-6)


def test_kt_over_c():
    resistance, capacitance = 2e3, 0.5e-12
    corner = 2 * math.pi * resistance * capacitance
    exact = BOLTZMANN_T / capacitance * 2 / math.pi * (math.atan(corner * FREQ[-1]) - math.atan(corner * FREQ[0]))
    assert noise.total_noise(FREQ, lorentzian(resistance, capacitance)) == pytest.approx(exact, rel=1e-3)
    assert exact == pytest.approx(BOLTZMANN_T / capacitance, rel=0.02)


def test_flat_output_noise_is_left_to_reset_and_sampling():
    current_psd, cint, window, floor = 1e-22, 640e-15, 6.6e-9, 1e-16
    integrated = integrator_psd(current_psd, cint)
    freq, kept = noise.accumulating_part(FREQ, integrated + floor)
    assert noise.windowed_noise(freq, kept, window) == pytest.approx(current_psd * window / (2 * cint**2), rel=0.02)
    assert noise.windowed_noise(FREQ, integrated + floor, window) > 2 * noise.windowed_noise(freq, kept, window)


def test_flicker_below_the_floor_is_kept():
    flicker = 1e-9 / FREQ**3
    integrated = integrator_psd(1e-22, 640e-15)
    freq, kept = noise.accumulating_part(FREQ, flicker + integrated + 1e-16)
    low = FREQ < 1e6
    assert np.allclose(kept[low], (flicker + integrated + 1e-16)[low])
    assert np.all(kept <= flicker + integrated + 1e-16)


def test_mean_of_white_noise_over_a_window():
    level, window = 3e-17, 300e-12
    freq = np.logspace(4, 12, 161)
    assert noise.averaged_noise(freq, np.full(freq.shape, level), window) == pytest.approx(level / (2 * window), rel=0.01)


def test_bad_windows_and_spectra_raise():
    psd = integrator_psd(1e-22, 640e-15)
    for window in (0.0, -6e-9, float("nan")):
        with pytest.raises(noise.ReadingError):
            noise.windowed_noise(FREQ, psd, window)
    with pytest.raises(noise.ReadingError):
        noise.total_noise(FREQ[::-1], psd)
    with pytest.raises(noise.ReadingError):
        noise.total_noise(FREQ, np.where(FREQ > 1e8, np.nan, psd))
    with pytest.raises(noise.ReadingError):
        noise.total_noise(FREQ, -psd)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------
def ac_response(freq, cint, cparasitic, conductance, gain=300.0, pole=2e6):
    """Differential V(vgp,vgn) and V(outp,outn) for 2 A injected, around an OTA of one pole."""
    omega = 2 * np.pi * freq
    amplifier = gain / (1 + 1j * freq / pole)
    virtual = noise.INJECTED_AMPS / (conductance + 1j * omega * (cint + cparasitic) - 1j * omega * cint * amplifier)
    return virtual, -amplifier * virtual


def test_virtual_ground_capacitance():
    freq = np.linspace(10e6, 100e6, 10)
    virtual, output = ac_response(freq, 640e-15, 380e-15, 30e-6)
    cint, cparasitic, conductance = noise.virtual_ground_capacitance(freq, virtual, output)
    assert cint == pytest.approx(640e-15, rel=1e-6)
    assert cparasitic == pytest.approx(380e-15, rel=1e-6)
    assert conductance == pytest.approx(30e-6, rel=1e-6)


def test_virtual_ground_swapped_or_reversed_raise():
    freq = np.linspace(10e6, 100e6, 10)
    virtual, output = ac_response(freq, 640e-15, 380e-15, 30e-6)
    with pytest.raises(noise.ReadingError):
        noise.virtual_ground_capacitance(freq, output, virtual)
    with pytest.raises(noise.ReadingError):
        noise.virtual_ground_capacitance(freq, virtual, output, current=-noise.INJECTED_AMPS)


def test_reset_charge_keeps_the_correlation():
    output_var, virtual_var, gain = 4e-8, 9e-8, 1.6
    independent = noise.reset_charge_variance(output_var, virtual_var, output_var + virtual_var, gain)
    assert independent == pytest.approx(output_var + gain**2 * virtual_var)
    ratio = 0.5
    correlated = noise.reset_charge_variance(output_var, ratio**2 * output_var, (1 + ratio) ** 2 * output_var, gain)
    assert correlated == pytest.approx((1 + gain * ratio) ** 2 * output_var)
    opposed = noise.reset_charge_variance(output_var, ratio**2 * output_var, (1 - ratio) ** 2 * output_var, gain)
    assert opposed == pytest.approx((1 - gain * ratio) ** 2 * output_var)


def test_input_offset_in_lsb():
    assert noise.input_offset_lsb(1e-6, 0.25, 5e-9, 20e-12) == pytest.approx(1.0)
    assert noise.input_offset_lsb(1e-6, 0.25, 10e-9, 20e-12) == pytest.approx(2.0)
    assert noise.input_offset_lsb(1e-6, 0.25, 5e-9, 40e-12) == pytest.approx(0.5)
    with pytest.raises(noise.ReadingError):
        noise.input_offset_lsb(1e-6, -0.25, 5e-9, 20e-12)
    with pytest.raises(noise.ReadingError):
        noise.input_offset_lsb(1e-6, 0.25, 5e-9, 0.0)


def test_comparator_pair_over_its_integration_time():
    gm, gamma, window = 2e-3, 1.0, 300e-12
    freq = np.logspace(4, 12, 161)
    current_psd = np.full(freq.shape, 2 * 4 * BOLTZMANN_T * gamma * gm)
    expected = math.sqrt(4 * BOLTZMANN_T * gamma / (gm * window)) / noise.LSB_VOLTS
    assert noise.comparator_lsb(freq, current_psd, gm, window) == pytest.approx(expected, rel=0.01)
    assert noise.output_lsb(noise.LSB_VOLTS**2) == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Files and the post step
# ------------------------------------------------------------------------------
TRAN = {"window_s": 6.6e-9, "level_shift_v": 0.245, "lsb_s": 25e-12, "comparator_integration_s": 270e-12}


def write_spectrum(path, psd, extra=None):
    rows = [" frequency         onoise_spectrum" + ("   inoise_spectrum" if extra is not None else "")]
    for index, (freq, value) in enumerate(zip(FREQ, np.sqrt(psd))):
        rows.append(f" {freq:.10e}  {value:.10e}" + (f"  {extra[index]:.10e}" if extra is not None else ""))
    path.write_text("\n".join(rows) + "\n")


def write_run(folder):
    white = np.full(FREQ.shape, 1e-17)
    for name, file in noise.SPECTRA.items():
        psd = integrator_psd(1e-22, 640e-15) + 1e-17 if name.startswith("integrating") else lorentzian(2e3, 0.5e-12)
        write_spectrum(folder / file, 4 * psd if name == "reset_sum" else psd)
    gm = 2e-3
    write_spectrum(folder / noise.COMPARATOR_FILE, white, np.sqrt(white) / gm)
    freq = np.linspace(10e6, 100e6, 10)
    virtual, output = ac_response(freq, 640e-15, 380e-15, 30e-6)
    rows = [" frequency         v(vgp,vgn)        v(vgp,vgn)        v(outp,outn)      v(outp,outn)"]
    rows += [f" {f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}" for f, a, b in zip(freq, virtual, output)]
    (folder / noise.AC_FILE).write_text("\n".join(rows) + "\n")
    (folder / noise.TRAN_FILE).write_text("".join(f"{name} {value:.6g}\n" for name, value in TRAN.items()))


def test_figures_of_a_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    parts, precision, details = noise.figures(tmp_path)
    assert details["cint_ff"] == pytest.approx(640.0, rel=1e-4)
    assert parts["noise_integrating_lsb"] == pytest.approx(math.sqrt(1e-22 * TRAN["window_s"] / (2 * 640e-15**2)) / noise.LSB_VOLTS, rel=0.01)
    kt_c = noise.total_noise(FREQ, lorentzian(2e3, 0.5e-12))
    assert parts["noise_preset_lsb"] == pytest.approx(math.sqrt(kt_c) / TRAN["level_shift_v"] * TRAN["window_s"] / TRAN["lsb_s"], rel=1e-6)
    assert parts["noise_reset_lsb"] == pytest.approx(math.sqrt(kt_c) * (1 + (640 + 380) / 640) / noise.LSB_VOLTS, rel=1e-4)
    assert precision == pytest.approx(math.sqrt(sum(value**2 for value in parts.values())))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["precision_lsb"]) == pytest.approx(precision, abs=1e-4)
    assert set(parts) <= set(printed)


@pytest.mark.parametrize("damage", ["missing", "text", "nan", "short", "header", "columns", "tran", "window", "lsb"])
def test_damaged_run_raises_and_prints_nothing(tmp_path, monkeypatch, capsys, damage):
    write_run(tmp_path)
    spectrum = tmp_path / noise.SPECTRA["preset"]
    lines = spectrum.read_text().splitlines()
    if damage == "missing":
        spectrum.unlink()
    elif damage == "text":
        spectrum.write_text("\n".join(lines[:50] + [" 1.0e+07  error"] + lines[51:]))
    elif damage == "nan":
        spectrum.write_text("\n".join(lines[:50] + [" 1.0e+07  nan"] + lines[51:]))
    elif damage == "short":
        spectrum.write_text("\n".join(lines[:5]))
    elif damage == "header":
        spectrum.write_text("\n".join(lines[1:]))
    elif damage == "columns":
        (tmp_path / noise.COMPARATOR_FILE).write_text("\n".join(lines))
    elif damage == "tran":
        (tmp_path / noise.TRAN_FILE).write_text("window_s 6.6e-09\nlevel_shift_v 0.245\nlsb_s 2e-11\n")
    elif damage == "window":
        (tmp_path / noise.TRAN_FILE).write_text("window_s \nlevel_shift_v 0.245\nlsb_s 2e-11\ncomparator_integration_s 2.7e-10\n")
    elif damage == "lsb":
        (tmp_path / noise.TRAN_FILE).write_text("window_s 6.6e-09\nlevel_shift_v 0.245\ncomparator_integration_s 2.7e-10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(noise.ReadingError):
        noise.main()
    assert "precision_lsb" not in capsys.readouterr().out
