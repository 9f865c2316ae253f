"""Channel measurements from ngspice wrdata files: S21, far-end crosstalk and pulse responses."""

import pathlib

import numpy as np


def read_wrdata(path):
    """The numeric table that wrdata wrote, one row a point."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file at {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None

    if not rows:
        raise ValueError(f"{path} holds no data")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"{path} has rows of different lengths")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    return table


def _split(table, width):
    # wrdata repeats the scale before every vector
    if table.ndim != 2 or table.shape[1] % width:
        raise ValueError(f"a table of {table.shape[1]} columns is not groups of {width}")
    groups = [table[:, start:start + width] for start in range(0, table.shape[1], width)]
    scale = groups[0][:, 0]
    if any(not np.array_equal(group[:, 0], scale) for group in groups):
        raise ValueError("the vectors do not share one scale")
    if len(scale) > 1 and np.any(np.diff(scale) <= 0):
        raise ValueError("the scale does not rise")
    return scale, groups


def ac_vectors(table):
    """Frequency and the complex vectors of an ac wrdata table (frequency, real, imaginary per vector)."""
    scale, groups = _split(table, 3)
    return scale, [group[:, 1] + 1j * group[:, 2] for group in groups]


def tran_vectors(table):
    """Time and the vectors of a transient wrdata table (time, value per vector)."""
    scale, groups = _split(table, 2)
    return scale, [group[:, 1] for group in groups]


def s21(far, source=2.0):
    """S21 from the far-end voltage of a matched line driven by an open-circuit source."""
    return 2 * np.asarray(far) / source


def fext(near_n1, near_n2):
    """Far-end crosstalk from both neighbours, as the sum of their magnitudes."""
    return np.abs(near_n1) + np.abs(near_n2)


def db(values):
    return 20 * np.log10(np.abs(values))


def at(freq, values, target):
    """A value at one frequency, interpolated in magnitude."""
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    return float(np.interp(target, freq, np.abs(values)))


def bulk_delay(freq, transfer, floor=0.1):
    """Delay from the phase slope, fitted where the magnitude is within floor of its lowest-frequency value."""
    used = np.abs(transfer) >= floor * np.abs(transfer[0])
    if used.sum() < 3:
        raise ValueError("too few points above the floor to fit a delay")
    phase = np.unwrap(np.angle(transfer))
    slope = np.polyfit(2 * np.pi * freq[used], phase[used], 1)[0]
    return -slope


def bit_spectrum(freq, ui, edge):
    """Spectrum of a unit bit whose edges are ramps of edge, centred on 0 and ui."""
    return ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * ui)


def _spacing(freq):
    step = freq[0]
    if not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("the sweep must be linear and start at its own step")
    return step


def pulse_from_s21(freq, transfer, ui, edge, amplitude=1.0, start=0.0, step=0.5e-12, lead=0.2e-9):
    """Far-end response to one bit from an open-circuit source, by inverse FFT of S21.

    The bulk delay is taken out before the transform and put back on the time axis,
    so the response does not wrap around the window.
    """
    spacing = _spacing(freq)
    delay = bulk_delay(freq, transfer)
    flat = transfer * np.exp(2j * np.pi * freq * delay)

    # the lowest point stands in for DC, which ac can't reach
    spectrum = np.concatenate(([flat[0].real], flat)) * amplitude / 2
    spectrum *= bit_spectrum(np.concatenate(([0.0], freq)), ui, edge)

    points = int(2 ** np.ceil(np.log2(1 / (spacing * step))))
    if points // 2 + 1 < len(spectrum):
        raise ValueError("the time step is too coarse for the sweep")
    wave = np.fft.irfft(spectrum, points) * points * spacing
    time = np.arange(points) / (points * spacing)

    shift = int(round(lead * points * spacing))
    return time - time[shift] + start + delay, np.roll(wave, shift)


def pulse_response(time, volts, grid):
    """A transient resampled on grid, less its starting level."""
    time, volts = np.asarray(time), np.asarray(volts)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ValueError("the grid reaches outside the transient")
    return np.interp(grid, time, volts) - volts[0]


def bench_figures(path, frequency=8e9):
    """Insertion loss and far-end crosstalk in dB at one frequency, from the channel bench's wrdata.

    The file holds v(dq_c_dq) with the DQ driven, then the DQ's far end with n1 driven and with n2 driven.
    """
    freq, vectors = ac_vectors(read_wrdata(path))
    if len(vectors) != 3:
        raise ValueError(f"{path} holds {len(vectors)} vectors, not the bench's 3")
    through, from_n1, from_n2 = (s21(vector) for vector in vectors)
    loss = -db(at(freq, through, frequency))
    crosstalk = db(at(freq, fext(from_n1, from_n2), frequency))
    return float(loss), float(crosstalk)
