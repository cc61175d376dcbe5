import math

import numpy as np

from measure.wave import MeasureError

FS = 20e6          # Hz
POINTS = 4096
FIN = 2e6          # Hz, aimed at
LEVEL_DBFS = -1.0
FULL_SCALE = 0.5   # V, differential peak
BACK_END_BITS = 8
STAGE_GAIN = 4
STEP = 0.5         # V of residue for each code step


def coherent_bin(frequency=FIN, rate=FS, points=POINTS):
    """The odd bin nearest the aimed frequency, so that the record holds a whole number of periods
    and every sample falls on its own phase."""
    target = frequency * points / rate
    candidates = [b for b in range(max(1, int(target) - 2), int(target) + 3) if math.gcd(b, points) == 1]
    if not candidates:
        raise MeasureError(f"no coherent bin near {frequency:g} Hz")
    return min(candidates, key=lambda b: abs(b - target))


def sine(bin_index, points=POINTS, level_dbfs=LEVEL_DBFS, phase=0.3):
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    k = np.arange(points)
    return amplitude * np.sin(2 * np.pi * bin_index * k / points + phase)


def back_end(code, residue, bits=BACK_END_BITS):
    """The input as an ideal back end of the given resolution rebuilds it from the stage's code and residue."""
    levels = 2 ** bits
    step = 2 * FULL_SCALE / levels
    index = np.clip(np.floor((np.asarray(residue) + FULL_SCALE) / step), 0, levels - 1)
    held = (index + 0.5) * step - FULL_SCALE
    return (STEP * np.asarray(code) + held) / STAGE_GAIN


def fit_sine(samples, bin_index):
    """Least-squares sine at a known bin: amplitude, phase and offset."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 or not np.all(np.isfinite(samples)):
        raise MeasureError("a sine fit needs a finite record of four samples or more")
    angle = 2 * np.pi * bin_index * np.arange(len(samples)) / len(samples)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return {"amplitude": math.hypot(a, b), "phase": math.atan2(b, a), "offset": offset,
            "residual": samples - basis @ np.array([a, b, offset])}


def figures(samples, bin_index):
    """SNDR and SFDR of a coherent record, without a window, leaving out the DC and fs/2 bins, and the
    level of the interleaving image at fs/2 - fin."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if points < 16 or points % 2 or not np.all(np.isfinite(samples)):
        raise MeasureError("the record must be finite, even and at least 16 samples long")
    if not 0 < bin_index < points // 2:
        raise MeasureError(f"signal bin {bin_index} outside the spectrum")
    power = np.abs(np.fft.rfft(samples)) ** 2
    signal = power[bin_index]
    if signal <= 0:
        raise MeasureError("no signal in its bin")
    rest = power.copy()
    rest[[0, points // 2, bin_index]] = 0
    noise = rest.sum()
    if noise <= 1e-20 * signal:
        raise MeasureError("no noise or distortion at all: the record is not a converter's output")
    image = points // 2 - bin_index
    return {
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_dbc": 10 * math.log10(signal / rest.max()),
        "image_dbc": 10 * math.log10(max(power[image], 1e-300) / signal),
        "spur_bin": int(np.argmax(rest)),
    }
