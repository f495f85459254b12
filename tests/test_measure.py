# ---------------------------------------------------------------------------
# test_measure.py  known answers for the modulator measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from dolstep import measure
from dolstep.records import RecordError

G1 = measure.CS1 / measure.CI1
VREF = measure.FULL_SCALE


def ideal_first_integrator(vin, cycles, v2_feedback=True):
    """Difference equations of the loop from reset; returns bits, v1 before each cycle, v2."""
    g2 = measure.CS2 / measure.CI2
    v1, v2, bit = 0.0, 0.0, 1.0
    bits, v1_before, v2_after = [], [v1], []
    for n in range(cycles):
        u = vin[n] if np.ndim(vin) else vin
        v1 += G1 * (u - VREF * bit)
        v2 += g2 * (v1 - G1 * VREF * bit * (1.0 if v2_feedback else 0.0))
        bits.append(bit)
        v1_before.append(v1)
        v2_after.append(v2)
        bit = 1.0 if v2 >= 0 else -1.0
    return np.array(bits), np.array(v1_before), np.array(v2_after)


# ---------------------------------------------------------------- bitstream

def test_bit_mean_known_value():
    bits = [1] * 12 + [-1] * 4
    assert measure.bit_mean(bits) == pytest.approx(0.5)
    assert measure.bit_mean([-b for b in bits]) == pytest.approx(-0.5)


def test_bits_from_levels_threshold():
    levels = [1.8, 0.0, 1.7, 0.1]
    assert list(measure.bits_from_levels(levels, 0.9)) == [1, -1, 1, -1]


@pytest.mark.parametrize("bad", [[], [1, 0, -1], [1, float("nan")], [[1, -1]]])
def test_bit_mean_rejects_garbled_input(bad):
    with pytest.raises(RecordError):
        measure.bit_mean(bad)


# ---------------------------------------------------------------- reconstruction

@pytest.mark.parametrize("vin", [0.15, -0.3])
def test_reconstruction_of_ideal_record_is_exact(vin):
    bits, v1, _ = ideal_first_integrator(vin, 16)
    estimate = measure.reconstruct(bits, v1[0], v1[-1])
    assert estimate == pytest.approx(vin, abs=1e-12)
    assert measure.reconstruction_error(bits, v1[0], v1[-1], vin) < 1e-12


def test_reconstruction_open_loop_record():
    # four +1 bits at 0.15 V: v1 falls by 4 g1 (0.15 - 0.6) = -0.45 V
    bits = [1, 1, 1, 1]
    assert measure.reconstruct(bits, 0.0, -0.45) == pytest.approx(0.15)
    assert abs(measure.reconstruct(bits, 0.0, -0.90) - 0.15) > 0.006
    assert abs(measure.reconstruct(bits, 0.0, 0.45) - 0.15) > 0.006


def test_reconstruction_catches_swapped_bits():
    bits, v1, _ = ideal_first_integrator(0.15, 16)
    swapped = measure.reconstruct(-bits, v1[0], v1[-1])
    assert abs(swapped - 0.15) > 0.006


def test_reconstruction_rejects_bad_values():
    with pytest.raises(RecordError):
        measure.reconstruct([1, -1], 0.0, float("nan"))
    with pytest.raises(RecordError):
        measure.reconstruct([1, 2], 0.0, 0.1)


def test_window_errors_on_slow_sine():
    cycles = 32
    vin = 0.42 * np.sin(2 * np.pi * 15.625e3 * np.arange(cycles) / 4e6)
    bits, v1, _ = ideal_first_integrator(vin, cycles)
    errors = measure.window_errors(bits, v1, vin)
    assert errors.size == 17
    assert errors.max() < 1e-12

    # one window off by 10 mV in v1 shows up only in the windows that end or start there
    damaged = v1.copy()
    damaged[16] += 0.010 * 16 * G1
    errors = measure.window_errors(bits, damaged, vin)
    assert errors.max() == pytest.approx(0.010, rel=1e-6)
    assert np.count_nonzero(errors > 1e-6) == 2


def test_window_errors_rejects_short_or_mismatched_records():
    with pytest.raises(RecordError):
        measure.window_errors([1] * 8, [0.0] * 9, [0.0] * 8)
    with pytest.raises(RecordError):
        measure.window_errors([1] * 16, [0.0] * 16, [0.0] * 16)


# ---------------------------------------------------------------- loop check

def test_replay_matches_ideal_loop_and_decisions_agree():
    bits, v1, v2 = ideal_first_integrator(-0.3, 16)
    replay = measure.replay_second_integrator(bits, v1[1:], 0.0)
    assert np.allclose(replay, v2)
    assert measure.loop_decision_errors(bits, v2[:-1], 1e-3) == 0


def test_missing_second_feedback_is_visible_in_v2():
    bits, v1, v2_broken = ideal_first_integrator(-0.3, 16, v2_feedback=False)
    replay = measure.replay_second_integrator(bits, v1[1:], 0.0)
    assert measure.rms(replay - v2_broken) > 0.05


def test_loop_decision_errors_counts_flipped_bits():
    bits, _, v2 = ideal_first_integrator(0.15, 16)
    flipped = bits.copy()
    flipped[5] = -flipped[5]
    flipped[9] = -flipped[9]
    count = measure.loop_decision_errors(flipped, v2[:-1], 0.0)
    assert count == sum(1 for n in (5, 9) if abs(v2[n - 1]) > 0)


# ---------------------------------------------------------------- residual

def synthetic_staircase(start, steps, done_index):
    """Vg staircase: steps toward zero, amplitude divided by 8 after each crossing."""
    time, vg = [0.0], [start]
    value, step = start, steps
    for n in range(1, done_index + 1):
        value -= np.sign(value) * step if value != 0 else step
        if np.sign(value) != np.sign(vg[-1]):
            step /= 8
        time.append(n * 2e-9)
        vg.append(value)
    return np.array(time), np.array(vg)


def test_staircase_residual_known_value():
    time = np.array([0, 2, 4, 6, 8, 10]) * 1e-9
    vg = np.array([0.30, 0.10, -0.02, 0.005, -0.0002, -0.0002])
    assert measure.staircase_residual(time, vg, 9e-9) == pytest.approx(0.0002)
    assert measure.staircase_residual(time, -vg, 9e-9) == pytest.approx(0.0002)


def test_staircase_residual_of_generated_stairs():
    time, vg = synthetic_staircase(0.5, 0.128, 30)
    residual = measure.staircase_residual(time, vg, time[-1])
    assert residual == pytest.approx(abs(vg[-1]))
    assert residual < 0.002


@pytest.mark.parametrize("values", [[0.2e-3, -0.5e-3], [-0.5e-3, 0.2e-3]])
def test_worst_residual_both_orders(values):
    assert measure.worst_residual(values) == pytest.approx(0.5e-3)


def test_residual_rejects_done_outside_record():
    time = np.array([0.0, 1e-9])
    with pytest.raises(RecordError):
        measure.staircase_residual(time, np.array([0.1, 0.0]), 2e-9)


# ---------------------------------------------------------------- offset

def synthetic_offset_record(trip_point, bits, cp=0.1e-12):
    """Vo - Vg at each DONE when the loop settles Vg to the comparator trip point."""
    cs, ci = measure.CS1, measure.CI1
    vg, vo = 0.0, 0.0
    vci_at_done = []
    for bit in bits:
        dac = VREF * bit
        # Cs was reset in the sampling phase, then its left plate goes to the DAC level
        # while the isolated Vg node keeps its charge and settles to the trip point
        charge = ci * (vg - vo) + cp * vg
        vg_new = trip_point
        vo = vg_new - (charge - cs * (vg_new - dac) - cp * vg_new) / ci
        vg = vg_new
        vci_at_done.append(vo - vg)
    return np.array(vci_at_done)


@pytest.mark.parametrize("trip_point", [5e-3, -3e-3])
def test_offset_from_ci_charge_reads_trip_point(trip_point):
    vci = synthetic_offset_record(trip_point, [1, -1, 1, -1, 1])
    offset = measure.offset_from_ci_charge(vci[0], vci[4])
    assert offset == pytest.approx(trip_point, rel=1e-9)

    # Vo1 read from reset counts the first step of Vg and nearly doubles it
    vo_after_four = vci[3] + trip_point
    naive = vo_after_four * measure.CI1 / (4 * measure.CS1)
    assert abs(naive - trip_point) > 0.5 * abs(trip_point)


@pytest.mark.parametrize("trip_point", [5e-3, -3e-3])
def test_offset_from_three_integrations(trip_point):
    vci = synthetic_offset_record(trip_point, [1, -1, 1])
    offset = measure.offset_from_ci_charge(vci[0], vci[2], integrations=2)
    assert offset == pytest.approx(trip_point, rel=1e-9)


def test_offset_rejects_missing_done():
    with pytest.raises(RecordError):
        measure.offset_from_ci_charge(0.0, float("nan"))


# ---------------------------------------------------------------- spectrum

def test_sndr_of_known_tone():
    rate, count = 4e6, 2 ** 15
    tone = 61 * rate / count
    amplitude, sigma = 0.42, 1e-3
    rng = np.random.default_rng(7)
    signal = amplitude * np.sin(2 * np.pi * tone * np.arange(count) / rate)
    noise = rng.normal(0.0, sigma, count)
    band = rate / 128
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * band / (rate / 2)))
    assert measure.sndr(signal + noise, rate, tone, band) == pytest.approx(expected, abs=0.5)
    assert measure.sndr(signal + 2 * noise, rate, tone, band) == pytest.approx(expected - 6.02, abs=0.5)


def test_sndr_rejects_bad_input():
    with pytest.raises(RecordError):
        measure.sndr([0.0] * 10, 4e6, 1e3, 31.25e3)
    with pytest.raises(RecordError):
        measure.sndr(np.zeros(1024), 4e6, 40e3, 31.25e3)


# ---------------------------------------------------------------- comparator decisions

def test_decision_signs_take_the_first_output_in_each_window():
    latch = [10e-9, 20e-9, 30e-9]
    positive = [11e-9, 35e-9]
    negative = [21e-9, 32e-9]
    signs = measure.decision_signs(latch, positive, negative, stop=40e-9)
    assert list(signs) == [1, -1, -1]


def test_decision_signs_reject_a_latch_edge_without_output():
    with pytest.raises(RecordError):
        measure.decision_signs([10e-9, 20e-9], [11e-9], [], stop=40e-9)
    # an output after the end of the phase does not belong to the last decision
    with pytest.raises(RecordError):
        measure.decision_signs([10e-9, 20e-9], [11e-9, 41e-9], [], stop=40e-9)


def test_wrong_decisions_by_sign():
    vg = [0.83e-3, -0.2e-3, 0.4e-3, -0.5e-3, 0.0]
    signs = [-1, 1, 1, -1, 1]
    assert list(measure.wrong_decisions(vg, signs)) == [True, True, False, False, False]
    assert measure.worst_wrong_decision(vg, signs) == pytest.approx(0.83e-3)
    assert measure.worst_wrong_decision(vg[::-1], signs[::-1]) == pytest.approx(0.83e-3)
    assert measure.worst_wrong_decision(vg, [-sign for sign in signs]) == pytest.approx(0.5e-3)
    assert measure.worst_wrong_decision([], []) == 0.0


def test_wrong_decisions_reject_mismatched_input():
    with pytest.raises(RecordError):
        measure.wrong_decisions([0.1, 0.2], [1])
    with pytest.raises(RecordError):
        measure.wrong_decisions([0.1], [0])


@pytest.mark.parametrize("values, expected", [
    ([-0.41, 0.2], -0.41), ([0.2, -0.41], -0.41), ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3),
])
def test_worst_signed_keeps_the_sign(values, expected):
    assert measure.worst_signed(values) == pytest.approx(expected)
