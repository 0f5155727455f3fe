"""Tests of the decimator reference."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import decimator_reference as reference  # noqa: E402

FULL = 2 ** 21
HELD = 4
# First valid word: 385 samples after the release at sample HELD
FIRST = HELD + 385


def record(samples, c1, c2, held=HELD):
    rst = numpy.zeros(samples, dtype=int)
    rst[:held] = 1
    return rst, numpy.asarray(c1, dtype=int), numpy.asarray(c2, dtype=int)


def test_kernel_is_the_triple_boxcar():
    assert len(reference.KERNEL) == 382
    assert reference.KERNEL.sum() == FULL
    assert list(reference.KERNEL[:4]) == [1, 3, 6, 10]
    assert reference.KERNEL[127] == 128 * 129 // 2
    assert numpy.array_equal(reference.KERNEL, reference.KERNEL[::-1])


def test_all_ones_give_plus_full_scale():
    found = reference.words(*record(1000, numpy.ones(1000), numpy.ones(1000)))
    assert found == [(FIRST, FULL), (FIRST + 128, FULL), (FIRST + 256, FULL), (FIRST + 384, FULL),
                     (FIRST + 512, FULL)]


def test_all_zeros_give_minus_full_scale():
    found = reference.words(*record(1000, numpy.zeros(1000), numpy.zeros(1000)))
    assert [value for _, value in found] == [-FULL] * 5


def test_alternating_bits_cancel_to_zero():
    # y = 5 (-1)^n, and a boxcar of even length sums it to nothing
    toggling = (numpy.arange(1000) + 1) % 2
    found = reference.words(*record(1000, toggling, toggling))
    assert len(found) == 5
    assert all(value == 0 for _, value in found)


def test_single_c2_zero_moves_the_word_by_its_kernel_step():
    # y is -3 at p and 5 at p + 1, so the word at p + 10 is 2^21 - 4 (h[10] - h[9]) = 2^21 - 44
    c2 = numpy.ones(1000)
    c2[FIRST - 10] = 0
    found = dict(reference.words(*record(1000, numpy.ones(1000), c2)))
    assert found[FIRST] == FULL - 44


def test_single_c1_zero_lands_two_samples_later():
    # y is -1 two samples after the zero, where the newest tap weighs 1, so the word drops by 2
    c1 = numpy.ones(1000)
    c1[FIRST - 2] = 0
    found = dict(reference.words(*record(1000, c1, numpy.ones(1000))))
    assert found[FIRST] == FULL - 2


def test_c2_alone_without_c1_change_keeps_sign():
    # c1 all ones and c2 all zeros give y = 1, so the sign follows C1 and not C2
    found = reference.words(*record(1000, numpy.ones(1000), numpy.zeros(1000)))
    assert [value for _, value in found] == [FULL] * 5


def test_valid_rule_restarts_at_every_release():
    rst = numpy.zeros(1210, dtype=int)
    rst[:4] = 1
    rst[604:606] = 1
    found = reference.words(rst, numpy.ones(1210), numpy.ones(1210))
    assert [sample for sample, _ in found] == [389, 517, 991, 1119]


def test_nothing_is_valid_before_the_first_reset_or_in_a_short_record():
    assert reference.words(numpy.zeros(2000, dtype=int), numpy.ones(2000), numpy.ones(2000)) == []
    assert reference.words(*record(FIRST, numpy.ones(FIRST), numpy.ones(FIRST))) == []
    assert len(reference.words(*record(FIRST + 1, numpy.ones(FIRST + 1), numpy.ones(FIRST + 1)))) == 1


def test_read_bits_round_trip(tmp_path):
    path = tmp_path / "bits.txt"
    reference.write_bits(path, [1, 0, 0], [0, 1, 0], [1, 1, 0])
    rst, c1, c2 = reference.read_bits(path)
    assert list(rst) == [1, 0, 0] and list(c1) == [0, 1, 0] and list(c2) == [1, 1, 0]


@pytest.mark.parametrize("text", ["1 0\n", "1 2 0\n", "1 0 0\nx y z\n", "", "1 0 0 1\n"])
def test_garbled_record_is_refused(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(reference.RecordError):
        reference.read_bits(path)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(reference.RecordError):
        reference.read_bits(tmp_path / "absent.txt")
    assert reference.main([str(tmp_path / "absent.txt")]) == 1
