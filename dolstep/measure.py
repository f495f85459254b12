# ---------------------------------------------------------------------------
# measure.py  modulator figures from sampled records
# ---------------------------------------------------------------------------
import numpy as np

from .records import RecordError

FULL_SCALE = 0.6          # V, differential reference Vr
CS1 = 0.25e-12            # F
CI1 = 1.0e-12             # F
CS2 = 0.20e-12            # F
CI2 = 0.40e-12            # F


def _array(values, name, length=None):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size == 0:
        raise RecordError(f"{name}: expected a non-empty sequence")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{name}: holds a value that is not finite")
    if length is not None and data.size != length:
        raise RecordError(f"{name}: {data.size} values, expected {length}")
    return data


def _bits(bits, length=None):
    data = _array(bits, "bits", length)
    if not np.all(np.isin(data, (-1.0, 1.0))):
        raise RecordError("bits: every bit must be +1 or -1")
    return data


# ---------------------------------------------------------------- bitstream

def bit_mean(bits):
    return float(np.mean(_bits(bits)))


def bits_from_levels(levels, threshold):
    """Logic levels sampled from a node, as +1 / -1."""
    data = _array(levels, "levels")
    return np.where(data > threshold, 1.0, -1.0)


# ---------------------------------------------------------------- reconstruction

def reconstruct(bits, v1_start, v1_end, ci=CI1, cs=CS1, vref=FULL_SCALE):
    """Input estimate from a run of integrations: Vr*mean(y) + dv1*Ci/(N*Cs)."""
    data = _bits(bits)
    for name, value in (("v1_start", v1_start), ("v1_end", v1_end)):
        if not np.isfinite(value):
            raise RecordError(f"{name} is not finite")
    if ci <= 0 or cs <= 0:
        raise RecordError("capacitors must be positive")
    return vref * float(np.mean(data)) + (v1_end - v1_start) * ci / (data.size * cs)


def reconstruction_error(bits, v1_start, v1_end, vin, **caps):
    return abs(reconstruct(bits, v1_start, v1_end, **caps) - vin)


def window_errors(bits, v1, vin, window=16, **caps):
    """Reconstruction error of every window of `window` integrations.

    bits[n] and vin[n] belong to integration n, v1[n] is the first integrator's
    output before integration n, so v1 holds one value more than bits.
    """
    data = _bits(bits)
    vin = _array(vin, "vin", data.size)
    v1 = _array(v1, "v1", data.size + 1)
    if data.size < window:
        raise RecordError(f"{data.size} integrations, a window needs {window}")
    errors = []
    for start in range(data.size - window + 1):
        stop = start + window
        estimate = reconstruct(data[start:stop], v1[start], v1[stop], **caps)
        errors.append(abs(estimate - float(np.mean(vin[start:stop]))))
    return np.array(errors)


# ---------------------------------------------------------------- loop check

def replay_second_integrator(bits, v1, v2_start, g1=CS1 / CI1, g2=CS2 / CI2, vref=FULL_SCALE):
    """Ideal v2 from the measured v1 and bits: v2 += g2 (v1 - g1 Vr y)."""
    data = _bits(bits)
    v1 = _array(v1, "v1", data.size)
    v2 = np.empty(data.size)
    state = float(v2_start)
    for n in range(data.size):
        state += g2 * (v1[n] - g1 * vref * data[n])
        v2[n] = state
    return v2


def loop_decision_errors(bits, v2, margin):
    """Count cycles whose next bit disagrees with the sign of v2.

    bits[n+1] must equal sgn(v2[n]); |v2| below margin is a tie and is not counted.
    """
    data = _bits(bits)
    v2 = _array(v2, "v2", data.size - 1)
    decided = np.abs(v2) >= margin
    wrong = np.sign(v2) != data[1:]
    return int(np.count_nonzero(decided & wrong))


def rms(values):
    data = _array(values, "values")
    return float(np.sqrt(np.mean(data ** 2)))


# ---------------------------------------------------------------- integration

def worst_residual(vg_at_done):
    """Largest |Vg| at DONE over several steps."""
    data = _array(vg_at_done, "vg_at_done")
    return float(np.max(np.abs(data)))


def staircase_residual(time, vg, done_time):
    """|Vg| at DONE from a staircase record (Vg held between pulses)."""
    time = _array(time, "time")
    vg = _array(vg, "vg", time.size)
    if not time[0] <= done_time <= time[-1]:
        raise RecordError("DONE lies outside the record")
    return abs(float(np.interp(done_time, time, vg)))


def offset_from_ci_charge(vci_first_done, vci_later_done, integrations=4, ci=CI1, cs=CS1):
    """Input-referred offset from the charge across Ci over a balanced bit run.

    vci is Vo - Vg of the first integrator at DONE. With VIN = 0 and bits that
    sum to zero, Ci*dVci equals Cs times the sum of the input offset.
    """
    for name, value in (("first", vci_first_done), ("later", vci_later_done)):
        if not np.isfinite(value):
            raise RecordError(f"Ci voltage at the {name} DONE is not finite")
    if integrations < 1:
        raise RecordError("at least one integration is needed")
    return (vci_later_done - vci_first_done) * ci / (integrations * cs)


# ---------------------------------------------------------------- comparator decisions

def _edges(values, name):
    data = np.asarray(values, dtype=float).reshape(-1)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{name}: holds a value that is not finite")
    return data


def decision_signs(latch_edges, positive_edges, negative_edges, stop):
    """Sign of each decision, +1 where cmp_p rose first after its latch edge, -1 for cmp_n.

    An output edge belongs to a decision when it lies before the next latch
    edge, or before stop for the last decision. A latch edge that no output
    follows is a garbled record.
    """
    latch = _edges(latch_edges, "latch_edges")
    positive = _edges(positive_edges, "positive_edges")
    negative = _edges(negative_edges, "negative_edges")
    if np.any(np.diff(latch) <= 0) or (latch.size and latch[-1] >= stop):
        raise RecordError("latch edges must increase and lie before the end of the phase")

    bounds = np.append(latch[1:], stop)
    signs = np.empty(latch.size)
    for index, (edge, bound) in enumerate(zip(latch, bounds)):
        rising_p = positive[(positive >= edge) & (positive < bound)]
        rising_n = negative[(negative >= edge) & (negative < bound)]
        if not rising_p.size and not rising_n.size:
            raise RecordError(f"no comparator output rose after the latch edge at {edge * 1e9:.3f} ns")
        if not rising_n.size:
            signs[index] = 1.0
        elif not rising_p.size:
            signs[index] = -1.0
        else:
            signs[index] = 1.0 if rising_p[0] < rising_n[0] else -1.0
    return signs


def wrong_decisions(vg_at_latch, signs):
    """Mask of decisions whose sign disagrees with Vg1 at the latch edge.

    A decision at a Vg1 of exactly zero counts as right.
    """
    vg = _edges(vg_at_latch, "vg_at_latch")
    signs = _edges(signs, "signs")
    if vg.size != signs.size:
        raise RecordError(f"{vg.size} Vg1 values for {signs.size} decisions")
    if not np.all(np.isin(signs, (-1.0, 1.0))):
        raise RecordError("signs: every sign must be +1 or -1")
    return signs * vg < 0


def worst_wrong_decision(vg_at_latch, signs):
    """Largest |Vg1| over the wrong decisions, 0 when every decision is right."""
    vg = _edges(vg_at_latch, "vg_at_latch")
    wrong = wrong_decisions(vg, signs)
    return float(np.max(np.abs(vg[wrong]))) if np.any(wrong) else 0.0


def worst_signed(values):
    """The value of largest magnitude, keeping its sign."""
    data = _array(values, "values")
    return float(data[np.argmax(np.abs(data))])


# ---------------------------------------------------------------- spectrum

def sndr(signal, sample_rate, tone, band, harmonics_in_noise=True):
    """SNDR in dB of a tone within [0, band], Hann window.

    The tone takes its bin and two on each side; bins below the third are DC.
    """
    data = _array(signal, "signal")
    if data.size < 64:
        raise RecordError("a spectrum needs at least 64 samples")
    if not 0 < tone < band <= sample_rate / 2:
        raise RecordError("tone must lie inside the band, below half the sample rate")

    data = data - np.mean(data)
    window = np.hanning(data.size)
    power = np.abs(np.fft.rfft(data * window)) ** 2
    step = sample_rate / data.size
    tone_bin = int(round(tone / step))
    band_bin = int(np.floor(band / step))

    signal_bins = range(max(tone_bin - 2, 0), tone_bin + 3)
    signal_power = float(sum(power[k] for k in signal_bins))
    noise_bins = [k for k in range(3, band_bin + 1) if k not in signal_bins]
    noise_power = float(sum(power[k] for k in noise_bins))
    if signal_power <= 0:
        raise RecordError("no tone found")
    if noise_power <= 0:
        return float("inf")
    return 10.0 * np.log10(signal_power / noise_power)
