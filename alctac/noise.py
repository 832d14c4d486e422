# ------------------------------------------------------------------------------
# noise.py  Single-shot precision from the noise bench spectra
# ------------------------------------------------------------------------------
"""Post step of benches/noise.sp: python3 -m alctac.noise, run from the project root.

ngspice devices are silent in .tran and there is no periodic noise analysis, so
every part is an estimate from .noise in the switch state where that noise is
made, referred to the 6.25 mV differential LSB at the integrator output and the
CDAC top plates. Spectra are one-sided.
"""

import os
import pathlib
import sys

import numpy as np

from .figures import ReadingError

LSB_VOLTS = 6.25e-3
INJECTED_AMPS = 2.0
POINTS_PER_PERIOD = 32
POINTS_PER_SEGMENT = 8
SPECTRUM_ROWS = 20
AC_ROWS = 5

SPECTRA = {
    "integrating_rest": "noise_integrating_rest.txt",
    "integrating_stepped": "noise_integrating_stepped.txt",
    "preset": "noise_preset.txt",
    "reset_output": "noise_reset_output.txt",
    "reset_virtual_ground": "noise_reset_virtual_ground.txt",
    "reset_sum": "noise_reset_sum.txt",
    "sampling": "noise_sampling.txt",
}
COMPARATOR_FILE = "noise_comparator.txt"
TRAN_FILE = "noise_tran.txt"
AC_FILE = "ac_virtual_ground.txt"
TRAN_NAMES = ("window_s", "level_shift_v", "lsb_s", "comparator_integration_s")


# ------------------------------------------------------------------------------
# Integrals over a sampled spectrum
# ------------------------------------------------------------------------------
def _check_spectrum(freq, psd):
    freq, psd = np.asarray(freq, dtype=float), np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 2:
        raise ReadingError(f"need matching frequency and PSD vectors, got shapes {freq.shape} and {psd.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ReadingError("the spectrum holds a value that is not a number")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ReadingError("the frequencies must be positive and rising")
    if np.any(psd <= 0):
        raise ReadingError("a noise PSD must be positive at every frequency")
    return freq, psd


def _dense(freq, psd, window=None):
    """The spectrum on a finer grid, as a power law between its samples.

    With a window, the grid is also fine enough to follow sin(pi f T).
    """
    freq, psd = _check_spectrum(freq, psd)
    ratios = np.linspace(0.0, 1.0, POINTS_PER_SEGMENT + 1)[:-1]
    logs = np.log(freq)
    grid = [np.exp(logs[:-1, None] + np.diff(logs)[:, None] * ratios).ravel(), freq[-1:]]
    if window is not None:
        step = 1.0 / (POINTS_PER_PERIOD * window)
        grid.append(np.arange(np.ceil(freq[0] / step), np.floor(freq[-1] / step) + 1) * step)
    grid = np.unique(np.concatenate(grid))
    return grid, np.exp(np.interp(np.log(grid), logs, np.log(psd)))


def total_noise(freq, psd):
    """Variance in V^2: integral of S(f) df."""
    grid, dense = _dense(freq, psd)
    return float(np.trapezoid(dense, grid))


def windowed_noise(freq, psd, window):
    """Variance in V^2 of x(T) - x(0): integral of S(f) 4 sin^2(pi f T) df.

    It is the change of a node over a window T that starts at a reset.
    """
    if not window > 0:
        raise ReadingError(f"the window must be positive, got {window}")
    grid, dense = _dense(freq, psd, window)
    return float(np.trapezoid(dense * 4.0 * np.sin(np.pi * grid * window) ** 2, grid))


def accumulating_part(freq, psd):
    """The part of an integrator's output spectrum that grows over the window.

    Integrated current noise falls as 1/f^2 at the output, and the OTA's own
    output noise lies flat above it. Up to the frequency where f^2 S(f) is
    least, the spectrum is kept, and above it the 1/f^2 line through that
    point is. The flat part is the noise that the reset and the sampling
    hold, so it is not counted again here.
    """
    freq, psd = _check_spectrum(freq, psd)
    corner = int(np.argmin(freq**2 * psd))
    line = psd[corner] * (freq[corner] / freq) ** 2
    return freq, np.where(freq > freq[corner], np.minimum(psd, line), psd)


def averaged_noise(freq, psd, window):
    """Variance in V^2 of the mean over a window T: integral of S(f) sinc^2(f T) df."""
    freq, psd = _check_spectrum(freq, psd)
    return windowed_noise(freq, psd / (2.0 * np.pi * freq * window) ** 2, window)


# ------------------------------------------------------------------------------
# Virtual-ground capacitances and the reset charge
# ------------------------------------------------------------------------------
def virtual_ground_capacitance(freq, v_virtual, v_output, current=INJECTED_AMPS):
    """Cint, parasitic capacitance and conductance at the virtual grounds.

    Solves current = (G + j w Ct) V(vgp,vgn) + j w Cint V(outp,outn) by least
    squares over the frequencies, with Ct = Cint + Cp.
    Returns (cint, cparasitic, conductance).
    """
    freq = np.asarray(freq, dtype=float)
    v_virtual, v_output = np.asarray(v_virtual, dtype=complex), np.asarray(v_output, dtype=complex)
    if len(freq) < 2 or not (freq.shape == v_virtual.shape == v_output.shape):
        raise ReadingError("need two or more frequencies with both voltages")
    omega = 2.0 * np.pi * freq
    real_rows = np.column_stack([v_virtual.real, -omega * v_virtual.imag, -omega * v_output.imag])
    imag_rows = np.column_stack([v_virtual.imag, omega * v_virtual.real, omega * v_output.real])
    matrix = np.vstack([real_rows, imag_rows])
    target = np.concatenate([np.full(len(freq), current), np.zeros(len(freq))])
    (conductance, ctotal, cint), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not (cint > 0 and ctotal > cint):
        raise ReadingError(f"no capacitance found at the virtual grounds (Cint {cint:.3g} F, total {ctotal:.3g} F)")
    return float(cint), float(ctotal - cint), float(conductance)


def reset_charge_variance(output_var, virtual_var, sum_var, gain):
    """Variance of V(outp,outn) + gain * V(vgp,vgn) from the variances of A, B and A + B.

    The output after the release is -Q/Cint for the charge Q left on each
    virtual ground, which is Ct V(vg) - Cint V(out), so gain is Ct / Cint.
    """
    covariance = 0.5 * (sum_var - output_var - virtual_var)
    variance = output_var + gain**2 * virtual_var + 2.0 * gain * covariance
    if variance < 0:
        raise ReadingError(f"the reset spectra do not fit together (variance {variance:.3g} V^2)")
    return variance


# ------------------------------------------------------------------------------
# Parts in LSB
# ------------------------------------------------------------------------------
def output_lsb(variance):
    """rms of a differential output or top-plate voltage, in LSB."""
    return float(np.sqrt(variance)) / LSB_VOLTS


def input_offset_lsb(variance, step, window, lsb):
    """A Gm input offset held for the whole window, in LSB: sigma / Va * T / t_lsb."""
    if not step > 0 or not window > 0 or not lsb > 0:
        raise ReadingError(f"need a positive step, window and LSB, got {step} V, {window} s and {lsb} s")
    return float(np.sqrt(variance)) / step * window / lsb


def comparator_lsb(freq, current_psd, gm, window):
    """Input pair's drain-current noise averaged over the integration time and referred
    to the input by gm, in LSB. White noise gives 4kT gamma / (gm T).

    The current is averaged, not the input-referred PSD, because the gain from the
    input to the drains has notches in the GHz range that would blow that PSD up.
    """
    if not gm > 0:
        raise ReadingError(f"need a positive gm, got {gm} S")
    return output_lsb(averaged_noise(freq, current_psd, window) / gm**2)


def root_sum_square(parts):
    return float(np.sqrt(sum(part**2 for part in parts)))


# ------------------------------------------------------------------------------
# Files written by the deck
# ------------------------------------------------------------------------------
def _table(path, columns, rows):
    path = pathlib.Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise ReadingError(f"can't read {path}: {error}") from None
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise ReadingError(f"{path} does not start with the wrdata header")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ReadingError(f"{path} holds a word that is not a number") from None
    if table.ndim != 2 or table.shape[1] != columns or len(table) < rows:
        raise ReadingError(f"{path} needs {rows} or more rows of {columns} numbers")
    if not np.all(np.isfinite(table)):
        raise ReadingError(f"{path} holds a value that is not a number")
    return table


def read_spectrum(path):
    """(frequency in Hz, PSD in V^2/Hz) from a wrdata file of a noise spectrum in V/sqrt(Hz)."""
    table = _table(path, 2, SPECTRUM_ROWS)
    return _check_spectrum(table[:, 0], table[:, 1] ** 2)


def read_drain_current(path):
    """(frequency, drain-current PSD in A^2/Hz, low-frequency gm in S) of the comparator run.

    The deck writes the difference of the drain currents through a 1 ohm
    transresistance and the same noise referred to the input.
    """
    table = _table(path, 3, SPECTRUM_ROWS)
    freq, current_psd = _check_spectrum(table[:, 0], table[:, 1] ** 2)
    if not table[0, 2] > 0:
        raise ReadingError(f"{path} has no input-referred noise at {freq[0]:g} Hz")
    return freq, current_psd, float(table[0, 1] / table[0, 2])


def read_virtual_ground(path):
    """(frequency, V(vgp,vgn), V(outp,outn)) of the ac run."""
    table = _table(path, 5, AC_ROWS)
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def read_tran(path):
    path = pathlib.Path(path)
    try:
        pairs = [line.split() for line in path.read_text().split("\n") if line.strip()]
    except OSError as error:
        raise ReadingError(f"can't read {path}: {error}") from None
    values = {}
    for pair in pairs:
        try:
            name, value = pair
            values[name] = float(value)
        except ValueError:
            raise ReadingError(f"{path}: not a name and a number: {' '.join(pair)}") from None
    for name in TRAN_NAMES:
        if not (name in values and np.isfinite(values[name]) and values[name] > 0):
            raise ReadingError(f"{path} needs a positive {name}")
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(folder):
    """The parts and precision_lsb, in LSB rms, from the files in the run folder."""
    folder = pathlib.Path(folder)
    spectra = {name: read_spectrum(folder / file) for name, file in SPECTRA.items()}
    comparator = read_drain_current(folder / COMPARATOR_FILE)
    tran = read_tran(folder / TRAN_FILE)
    window, step = tran["window_s"], tran["level_shift_v"]
    cint, cparasitic, _ = virtual_ground_capacitance(*read_virtual_ground(folder / AC_FILE))

    integrating = {state: output_lsb(windowed_noise(*accumulating_part(*spectra[f"integrating_{state}"]), window))
                   for state in ("rest", "stepped")}
    worse = max(integrating, key=integrating.get)
    reset = reset_charge_variance(*(total_noise(*spectra[name]) for name in ("reset_output", "reset_virtual_ground", "reset_sum")),
                                  (cint + cparasitic) / cint)
    parts = {
        "noise_integrating_lsb": integrating[worse],
        "noise_preset_lsb": input_offset_lsb(total_noise(*spectra["preset"]), step, window, tran["lsb_s"]),
        "noise_reset_lsb": output_lsb(reset),
        "noise_sampling_lsb": output_lsb(total_noise(*spectra["sampling"])),
        "noise_comparator_lsb": comparator_lsb(*comparator, tran["comparator_integration_s"]),
    }
    details = {"integrating_state": worse, "cint_ff": cint * 1e15, "cparasitic_ff": cparasitic * 1e15}
    return parts, root_sum_square(parts.values()), details


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parts, precision, details = figures(folder)
    print("Estimate from .noise in each switch state, not from a noisy transient.")
    print(f"Integrating part from the {details['integrating_state']} state, the worse of the two.")
    print(f"cint_ff = {details['cint_ff']:.2f}")
    print(f"cparasitic_ff = {details['cparasitic_ff']:.2f}")
    for name, value in parts.items():
        print(f"{name} = {value:.4f}")
    print(f"precision_lsb = {precision:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
