# ---------------------------------------------------------------------------
# sndr.py  in-band SNDR of a modulator bitstream
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from .records import RecordError

SAMPLE_RATE = 4.0e6       # Hz
BAND        = 31.25e3     # Hz, fs / (2 OSR) with OSR 64
TONE        = 3.7e3       # Hz, aim of the coherent test tone
FULL_SCALE  = 0.6         # V differential

# A periodic 4-term Blackman-Harris window puts a coherent tone exactly into
# its own bin and three on each side, and DC into bins 0 to 3.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_BINS     = 3
DC_BINS         = 3


def blackman_harris(length):
    phase = 2.0 * np.pi * np.arange(length) / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def coherent_cycles(samples, sample_rate=SAMPLE_RATE, tone=TONE):
    """Odd whole number of tone periods in the record, nearest to the aimed tone.

    Odd counts share no factor with a record of 2^k samples, so every sample
    falls on a different phase of the tone.
    """
    if samples < 64:
        raise RecordError(f"{samples} samples, a spectrum needs at least 64")
    cycles = int(round(tone * samples / sample_rate))
    if cycles % 2 == 0:
        cycles += 1
    return max(cycles, 1)


def amplitude_v(dbfs, full_scale=FULL_SCALE):
    """Peak differential amplitude of a sine at a level in dBFS."""
    if not math.isfinite(dbfs):
        raise RecordError(f"amplitude {dbfs} dBFS is not finite")
    return full_scale * 10.0 ** (dbfs / 20.0)


def spectrum(signal):
    data = np.asarray(signal, dtype=float)
    if data.ndim != 1 or data.size < 64:
        raise RecordError("a spectrum needs a sequence of at least 64 samples")
    if not np.all(np.isfinite(data)):
        raise RecordError("the record holds a value that is not finite")
    return np.abs(np.fft.rfft(data * blackman_harris(data.size))) ** 2


def sndr_db(signal, tone_cycles, sample_rate=SAMPLE_RATE, band=BAND):
    """SNDR in dB of a coherent tone of tone_cycles periods in the record.

    The tone is its bin and three on each side. Noise and distortion are the
    other bins from 1 to the band edge, less the DC bins. The excluded bins
    are given the mean power of the counted ones, so white noise reads its
    whole in-band power.
    """
    power = spectrum(signal)
    samples = len(signal)
    band_bin = int(math.floor(band * samples / sample_rate + 1e-9))
    if not 0 < band <= sample_rate / 2:
        raise RecordError(f"band {band} Hz must lie below half the sample rate")
    if not DC_BINS + SIGNAL_BINS < tone_cycles <= band_bin - SIGNAL_BINS:
        raise RecordError(f"tone of {tone_cycles} periods lies outside the band "
                          f"(bins {DC_BINS + SIGNAL_BINS + 1} to {band_bin - SIGNAL_BINS})")

    signal_bins = np.arange(tone_cycles - SIGNAL_BINS, tone_cycles + SIGNAL_BINS + 1)
    noise_bins = np.array([k for k in range(DC_BINS + 1, band_bin + 1)
                           if abs(k - tone_cycles) > SIGNAL_BINS])
    signal_power = float(power[signal_bins].sum())
    noise_power = float(power[noise_bins].mean()) * band_bin
    if signal_power <= 0:
        raise RecordError("no tone in the record")
    if noise_power <= 0:
        raise RecordError("no noise in the band, the SNDR is undecided")
    return 10.0 * math.log10(signal_power / noise_power)


def read_bits(path):
    """A bitstream file of one bit a line, each +1 or -1 (or 1 and 0)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no bitstream")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        field = line.strip()
        if field in ("1", "+1"):
            bits.append(1.0)
        elif field in ("-1", "0"):
            bits.append(-1.0)
        else:
            raise RecordError(f"{path}:{number}: {field!r} is not a bit")
    if not bits:
        raise RecordError(f"{path}: empty bitstream")
    return np.array(bits)


def peak(rows):
    """Row of highest SNDR among (amplitude_dbfs, sndr_db) rows."""
    if not rows:
        raise RecordError("no SNDR points")
    for amplitude, value in rows:
        if not (math.isfinite(amplitude) and math.isfinite(value)):
            raise RecordError(f"SNDR point {amplitude}, {value} is not finite")
    return max(rows, key=lambda row: row[1])
