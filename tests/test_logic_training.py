import json
from pathlib import Path

import numpy as np
import pytest

from gustrel import training
from gustrel.char_common import CharacterisationError
from test_model_pulse import synthetic_characterisation

FAST = Path(__file__).resolve().parent / "cases" / "characterisation_fast.json"


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (np.ndarray, list, tuple)):
        return [plain(item) for item in (value.tolist() if isinstance(value, np.ndarray) else value)]
    if isinstance(value, np.generic):
        return value.item()
    return value


@pytest.fixture(scope="module")
def characterisation_path(tmp_path_factory):
    characterisation = synthetic_characterisation()
    table = characterisation["pi"]
    table.update(measured_code=table["code"], measured_phase_ps=table["phase_ps"], inl_ps=0 * table["phase_ps"],
                 odd_measured_code=table["code"], odd_measured_phase_ps=table["odd_phase_ps"],
                 odd_inl_ps=0 * table["phase_ps"])
    path = tmp_path_factory.mktemp("characterisation") / "characterisation.json"
    path.write_text(json.dumps(plain(characterisation)))
    return path


# Bus decoding

def test_gray_to_binary_round_trip():
    for code in range(64):
        assert training.gray_to_binary(code ^ (code >> 1)) == code


def test_trims_unpack_sign_and_magnitude():
    fields = [(1 << 6) | 5, 5, 0, (1 << 6) | 63, 63, 1, (1 << 6) | 1, 0]
    bus = sum(field << (7 * index) for index, field in enumerate(fields))
    assert training.unpack_trims(bus) == [5, -5, 0, 63, -63, -1, 1, 0]


def test_status_fields():
    status = training.decode_status(0x0093_1A05)
    assert status["cal_fail"] == 0x05 and status["align_fail"] is False
    assert status["inverted"] is True and status["lock"] is True and status["synced"] is True
    assert status["state"] == 3 and status["retries"] == 9


# Demux model

class Counter:
    def __init__(self):
        self.calls = 0

    def half_word(self, eq_code, pi_code, trims, cal):
        self.calls += 1
        data = np.full(16, self.calls % 2, dtype=np.uint8)
        edges = (np.arange(16) + 16 * (self.calls - 1)) % 2
        return data, edges.astype(np.uint8)


def test_demux_delays_half_words():
    demux = training.DemuxModel(Counter(), 3, 0)
    first = [demux.half_word(0, 0, None, False)[0][0] for _ in range(6)]
    assert first == [0, 0, 0, 1, 0, 1]


def test_edge_shift_moves_edges_later_by_bits():
    stream = np.arange(64) % 7
    halves = iter(stream.reshape(4, 16))

    class Source:
        def half_word(self, *arguments):
            half = next(halves).astype(np.uint8)
            return half, half

    demux = training.DemuxModel(Source(), 0, 4)
    shifted = np.concatenate([demux.half_word(0, 0, None, False)[1] for _ in range(4)])
    assert np.array_equal(shifted[4:], stream[:-4])


def test_pack_puts_the_earliest_bit_at_bit_zero():
    bits = np.zeros(16, dtype=np.uint8)
    bits[0] = 1
    bits[15] = 1
    assert training.pack(bits) == 0x8001


# Inputs

def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        training.train(tmp_path / "absent.json", tmp_path / "work")


def test_garbled_characterisation_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(CharacterisationError):
        training.train(path, tmp_path / "work")


# Whole training on a synthetic characterisation

def test_training_locks_on_the_short_channel(characterisation_path, tmp_path):
    result = training.train(characterisation_path, tmp_path, channel="short", seed=3, max_us=100,
                            after_lock_cycles=100)
    assert result["locked"] and result["state"] == "locked"
    assert 5 < result["train_us"] < 100
    assert result["errors"] == 0 and result["bits_after_lock"] == 32 * 100
    assert result["cal_fail"] == 0 and not result["align_fail"] and not result["inverted"]
    assert len(result["trace"]["pi_code"]) == len(result["trace"]["time_us"]) > 500


# Recorded fast characterisation (schematic)

@pytest.mark.parametrize("seed", [1, 3], ids=["closed_eye", "clean_eye"])
def test_over_equalised_start_code_is_not_read_as_misaligned(tmp_path, seed):
    # At fast, start code 7 over-equalises the short channel, and half of the edge
    # samples between equal bits disagree with them as if the demux were four bits
    # off. The first lock sees the data eye closed with seed 1 and clean with seed 3.
    result = training.train(FAST, tmp_path, channel="short", seed=seed, max_us=100, after_lock_cycles=100)
    assert not result["align_fail"] and result["cal_fail"] == 0
    assert result["locked"] and result["train_us"] < 100 and result["errors"] == 0


# Held code

@pytest.mark.parametrize("codes, held, mean, spread", [
    ([59, 60, 60, 61] * 16, 60, 60.0, 2),
    ([40] * 48 + [41] * 16, 40, 40.25, 1),
    ([41] * 48 + [40] * 16, 41, 40.75, 1),
    ([63, 0, 0, 1] * 16, 0, 0.0, 2),
    ([62, 63] * 32, 62, 62.5, 1),
])
def test_held_code_is_the_mean_of_the_last_window(codes, held, mean, spread):
    assert training.held_code([7] * 100 + codes) == (held, pytest.approx(mean), spread)


def test_held_code_needs_a_whole_window():
    with pytest.raises(training.TrainingError):
        training.held_code([30] * 63)
