"""The code records of the loop model that the logic's testbench plays."""

import numpy as np
import pytest

from ctdsm import records
from ctdsm.records import (FIRST_LINE, Record, RecordError, bubbles, end_runs, jumps, load, ones_of, registered, text_of,
                           thermometer)

HAND_MADE = [
    "0000000", "0000000", "0000000", "0000111", "1111111", "1111111",
    "0000000", "1111111", "1111111", "1111111", "1111111", "0011011",
]


def bits_of(texts):
    """T1 first, from lines written T7 first as in the record files."""
    return np.array([[int(bit) for bit in reversed(text)] for text in texts])


def test_ones_and_end_runs_of_a_hand_made_sequence():
    codes = ones_of(bits_of(HAND_MADE))
    assert list(codes) == [0, 0, 0, 3, 7, 7, 0, 7, 7, 7, 7, 4]
    assert end_runs(codes) == [(0, 3), (7, 2), (0, 1), (7, 4)]
    assert jumps(codes) == 2
    assert bubbles(bits_of(HAND_MADE)) == 1


def test_reset_cycles_break_runs_and_start_none():
    codes = [0, 0, 7, 7, 7, 7, 0, 0]
    reset = np.array([1, 0, 0, 0, 1, 0, 0, 0])
    record = Record(reset, np.zeros((8, 7), dtype=int), np.array(codes))
    assert end_runs(registered(record)) == [(0, 1), (7, 2), (7, 1), (0, 2)]
    assert jumps(registered(record)) == 2
    assert jumps([-1, 6, -1, 6]) == 0


def test_thermometer_order_and_thresholds():
    step = 2 / 7
    assert list(ones_of(thermometer([step + 1e-6, step - 1e-6, -0.7, 5.0, -5.0]))) == [5, 4, 1, 7, 0]
    assert list(thermometer([-0.7])[0]) == [1, 0, 0, 0, 0, 0, 0]

    # the fourth threshold pushed above the fifth leaves a 0 under a 1
    offsets = [0, 0, 0, 0.4, 0, 0, 0]
    assert list(thermometer([0.3], offsets)[0]) == [1, 1, 1, 0, 1, 0, 0]
    assert bubbles(thermometer([0.3, 0.5], offsets)) == 1


def test_file_round_trip(tmp_path):
    record = Record(np.array([1, 0, 0]), bits_of(["0000000", "0000001", "1011111"]), np.array([0, 1, 6]), "hand made")
    text = text_of(record)
    assert text.splitlines()[0] == FIRST_LINE
    assert text.splitlines()[-2:] == ["0 0000001 1", "0 1011111 6"]
    path = tmp_path / "logic_hand_made.txt"
    path.write_text(text)
    again = load(path)
    assert again.about == "hand made"
    for mine, theirs in ((record.reset, again.reset), (record.bits, again.bits), (record.ones, again.ones)):
        assert np.array_equal(mine, theirs)


GOOD = [FIRST_LINE, "# hand made", "# rst t7..t1 ones", "1 0000000 0", "0 0000111 3"]


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],                                 # no generator line
    lambda lines: lines[:3],                                 # no cycle
    lambda lines: lines + ["0 000111 3"],                    # six bits
    lambda lines: lines + ["0 00001111 4"],                  # eight bits
    lambda lines: lines + ["0 0000x11 2"],                   # unknown bit
    lambda lines: lines + ["2 0000111 3"],                   # RST not 0 or 1
    lambda lines: lines + ["0 0000111 4"],                   # count not the bits'
    lambda lines: lines + ["0 0000111"],                     # no count
    lambda lines: lines + ["0  0000111 3"],                  # two spaces
])
def test_garbled_record_fails_to_load(tmp_path, change):
    path = tmp_path / "logic_garbled.txt"
    path.write_text("\n".join(GOOD) + "\n")
    load(path)
    path.write_text("\n".join(change(list(GOOD))) + "\n")
    with pytest.raises(RecordError):
        load(path)


def test_missing_record_fails_to_load(tmp_path):
    with pytest.raises(RecordError):
        load(tmp_path / "logic_none.txt")


@pytest.fixture(scope="module")
def loop():
    return records.chosen_loop()


@pytest.mark.parametrize("name", list(records.GENERATORS))
def test_committed_records_are_the_generators(loop, name):
    """Each file in tests/cases is what the generator writes today, and loads."""
    path = records.path_of(name)
    assert path.read_text() == text_of(records.GENERATORS[name](loop))
    load(path)
