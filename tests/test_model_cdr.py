import numpy as np
import pytest

from gustrel import cdr, pda, prbs
from gustrel.pulse import UNIT_INTERVAL, PulseResponse
from test_model_pda import cursor_pulse
from test_model_pulse import synthetic_characterisation


def triangle(post=0.0, pre=0.0):
    """Main cursor at 3 UI; ISI two UI away, which symmetric transitions do not cancel."""
    return cursor_pulse([0.0, pre, 0.0, 1.0, 0.0, post, 0.0], 3)


# Phase detector

def test_symmetric_transitions_of_known_patterns():
    assert list(cdr.symmetric_transitions([0, 0, 1, 1, 0, 0, 1, 1])) == [1, 3, 5, 7]
    assert cdr.symmetric_transitions([0, 1, 0, 1]).size == 0
    assert cdr.symmetric_transitions(prbs.prbs7(127)).size == 16


def test_isi_free_gain_is_the_gaussian_peak():
    detector = cdr.phase_detector(triangle(), 3 * UNIT_INTERVAL)
    assert np.allclose(detector.crossings, 0, atol=0.05e-12)
    assert detector.votes_per_cycle == pytest.approx(32 * 16 / 127)
    slope = 2.0 / UNIT_INTERVAL
    spread = np.hypot(2e-3 / slope, 1e-12)
    assert detector.gain(2.0, 1.0) == pytest.approx(2 / (np.sqrt(2 * np.pi) * spread), rel=0.01)


@pytest.mark.parametrize("post, pre", [(0.3, 0.0), (0.0, 0.3), (-0.3, 0.0)])
def test_isi_lowers_the_gain(post, pre):
    clean = cdr.phase_detector(triangle(), 3 * UNIT_INTERVAL).gain()
    spread = cdr.phase_detector(triangle(post, pre), 3 * UNIT_INTERVAL)
    assert np.ptp(spread.crossings) > 10e-12
    assert spread.gain() < 0.5 * clean


def test_mean_vote_is_early_when_the_clock_is_early():
    detector = cdr.phase_detector(triangle(0.2), 3 * UNIT_INTERVAL)
    votes = detector.mean_vote([-100e-12, -25e-12, 0.0, 25e-12, 100e-12])
    assert votes[0] == pytest.approx(-1) and votes[-1] == pytest.approx(1)
    assert votes[1] < 0 < votes[3] and abs(votes[2]) < 0.2


def test_pattern_without_symmetric_transitions_fails():
    with pytest.raises(ValueError):
        cdr.phase_detector(triangle(), 3 * UNIT_INTERVAL, bits=np.zeros(127, dtype=int))
    with pytest.raises(ValueError):
        cdr.phase_detector(triangle(), 3 * UNIT_INTERVAL, bits=[0, 1, 0, 1])


# Loop

def test_first_order_loop_bandwidth():
    loop = cdr.Loop(detector_gain=1e10, votes_per_cycle=4.0, kp_shift=8, ki_shift=40, latency=0)
    gain = 4.0 * 1e10 * cdr.PI_STEP / 2 ** 8
    assert loop.bandwidth() == pytest.approx(gain / (2 * np.pi * cdr.CYCLE), rel=0.1)
    assert abs(loop.jitter_transfer(1e3)) == pytest.approx(1, abs=1e-3)
    assert abs(loop.error_transfer(1e2)) < 3e-3


def test_latency_adds_peaking():
    quick = cdr.Loop(1e11, 4.0, 4, 12, latency=0)
    slow = cdr.Loop(1e11, 4.0, 4, 12, latency=6)
    assert slow.peaking_db() > quick.peaking_db() + 1


@pytest.mark.parametrize("latency", [1, 3, 6])
def test_kp_sized_for_one_step_of_dither(latency):
    shift = cdr.kp_shift_for_dither(4.03, latency)
    assert cdr.Loop(1e11, 4.03, shift, 12, latency).dither_steps() <= 1
    assert cdr.Loop(1e11, 4.03, shift - 1, 12, latency).dither_steps() > 1


def test_jitter_tolerance_falls_to_the_high_frequency_margin():
    loop = cdr.Loop(2e10, 4.0, 5, 11, latency=2)
    tolerance = loop.jitter_tolerance([1e4, 1e5, 4.9e7], 0.3)
    assert tolerance[0] > 10 and tolerance[0] > tolerance[1] > tolerance[2]
    assert tolerance[2] == pytest.approx(0.3, rel=0.5)
    # one step a cycle limits what the loop can follow
    assert tolerance[0] <= 0.3 + cdr.PI_STEP / (np.pi * 1e4 * cdr.CYCLE) / UNIT_INTERVAL


# High-frequency tolerance

def test_jtol_hf_reports_what_it_assumes():
    result = cdr.jtol_hf_uipp(synthetic_characterisation(), "long", 7, noise_mv_rms=3.0, random_jitter_ps_rms=1.5)
    assert result.noise_mv_rms == 3.0 and result.random_jitter_ps_rms == 1.5
    error = result.static_error_ps + result.lock_error_ps + result.dead_zone_ps / 2
    expected = result.width_ui - (2 * error + result.dither_ps) * 1e-12 / UNIT_INTERVAL
    assert result.jtol_hf_uipp == pytest.approx(expected)
    assert result.dither_ps == pytest.approx(1250 / 64)


def test_more_noise_lowers_jtol():
    characterisation = synthetic_characterisation()
    quiet = cdr.jtol_hf_uipp(characterisation, "long", 6, noise_mv_rms=1.0)
    noisy = cdr.jtol_hf_uipp(characterisation, "long", 6, noise_mv_rms=20.0)
    assert noisy.jtol_hf_uipp < quiet.jtol_hf_uipp


# Dead zone

GAP = 17.7e-12


def detector_of(crossings):
    crossings = np.asarray(crossings, dtype=float)
    return cdr.PhaseDetector(crossings, np.full(crossings.size, 2.0 / UNIT_INTERVAL), 32 * 16 / 127)


def clusters(first, second, gap=GAP, spread=0.0):
    """Two clusters whose inner edges lie gap apart around 0, each spread outwards."""
    early = -gap / 2 - np.linspace(0, spread, first)
    late = gap / 2 + np.linspace(0, spread, second)
    return np.concatenate([late, early])  # not sorted


def triangle_eye():
    return pda.eye(cursor_pulse([0.0, 1.0, 0.0, 0.0], 1))


def test_one_cluster_has_no_dead_zone():
    assert detector_of(np.zeros(16)).dead_zone == 0
    assert detector_of(np.zeros(17)).dead_zone == 0
    assert detector_of(clusters(8, 8, gap=0.0, spread=2e-12)).dead_zone < 0.3e-12


@pytest.mark.parametrize("first, second", [(8, 8), (9, 8), (8, 9)])
def test_dead_zone_is_the_gap_at_the_lock_point(first, second):
    """Equal clusters hold the median in the gap; one crossing more on either side puts the
    median on that cluster's inner edge, beside the gap, with one vote of imbalance across it."""
    detector = detector_of(clusters(first, second, spread=2e-12))
    assert detector.dead_zone == pytest.approx(GAP, abs=1e-16)
    expected_lock = {(8, 8): 0.0, (9, 8): -GAP / 2, (8, 9): GAP / 2}[(first, second)]
    assert detector.lock_offset == pytest.approx(expected_lock, abs=1e-16)


@pytest.mark.parametrize("first, second", [(10, 6), (6, 10)])
def test_a_larger_cluster_holds_the_lock_point(first, second):
    """Two crossings more on one side leave two votes of imbalance across the gap, which pull
    the loop back into the larger cluster: the dead zone is that cluster's own spacing."""
    detector = detector_of(clusters(first, second, spread=2e-12))
    assert detector.dead_zone < 0.5e-12


def test_two_clusters_lower_jtol_by_their_gap():
    """Equal clusters put the lock point in the gap's middle, where the loop may sit anywhere
    across the gap, so A falls by exactly the gap against one cluster there."""
    split = detector_of(clusters(8, 8))
    single = detector_of(np.full(16, split.lock_offset))
    assert single.dead_zone == 0 and split.dead_zone == pytest.approx(GAP, abs=1e-16)
    eye = triangle_eye()
    with_gap = cdr.tolerance_of(eye, split)
    without = cdr.tolerance_of(eye, single)
    assert with_gap.lock_error_ps == pytest.approx(without.lock_error_ps)
    assert with_gap.dead_zone_ps == pytest.approx(GAP * 1e12)
    assert without.jtol_hf_uipp - with_gap.jtol_hf_uipp == pytest.approx(GAP / UNIT_INTERVAL, rel=1e-9)


@pytest.mark.parametrize("first, second, side", [(9, 8, +1), (8, 9, -1)])
def test_an_odd_count_reaches_across_the_whole_gap(first, second, side):
    """With one crossing more on a side the median is that cluster's inner edge and the loop may
    sit anywhere up to the other edge. The clusters are moved 40 ps off the eye's centre, so the
    whole gap lies on one side of it and the worst sampling point is the gap's far edge."""
    split = detector_of(clusters(first, second) + side * 40e-12)
    eye = triangle_eye()
    offset = eye.centre_time - eye.sampling_time
    median = split.lock_offset
    assert split.dead_zone == pytest.approx(GAP, abs=1e-16)
    result = cdr.tolerance_of(eye, split)
    farthest = max(abs(median - offset), abs(median + side * GAP - offset))
    assert farthest == pytest.approx(40e-12 + GAP / 2)
    assert result.lock_error_ps + result.dead_zone_ps / 2 == pytest.approx(farthest * 1e12, abs=1e-6)


def test_dead_zone_of_a_pulse_with_two_clusters():
    """A post-cursor two UI on makes two kinds of symmetric transition in PRBS7, whose
    crossings form two clusters; the jtol result carries their gap."""
    detector = cdr.phase_detector(triangle(post=0.2), 3 * UNIT_INTERVAL)
    ordered = np.sort(detector.crossings)
    assert detector.dead_zone == pytest.approx(np.max(np.diff(ordered)), rel=1e-9)
    assert detector.dead_zone > 10e-12
