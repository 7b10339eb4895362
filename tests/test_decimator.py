"""Known answers of the decimator's reference, and its record reader."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import decimator  # noqa: E402

OSRS = sorted(decimator.RATIOS.items())


def cumulative_kernel(ratio, last):
    """Count of triples (a, b, c) in 0..R-1 with a + b + c <= last: the sinc3 sum of ones from tap 0 to last."""
    pairs = np.cumsum(np.bincount(np.add.outer(np.arange(ratio), np.arange(ratio)).ravel()))
    return int(sum(pairs[min(last - c, 2 * ratio - 2)] for c in range(ratio) if last - c >= 0))


def word_of(total, ratio):
    return max(decimator.WORD_MIN, min(decimator.WORD_MAX, (2 * total - ratio ** 3) * 2 ** 23 // ratio ** 3))


def column(value, count):
    return np.full(count, value, dtype=np.int64)


# kernel and scale
@pytest.mark.parametrize("osr, ratio", OSRS)
def test_kernel_length_sum_and_first_taps(osr, ratio):
    taps = decimator.kernel(ratio)
    print(f"R = {ratio}: {taps.size} taps summing to {taps.sum()}")
    assert taps.size == 3 * ratio - 2
    assert taps.sum() == ratio ** 3
    first = np.arange(ratio)
    assert np.array_equal(taps[:ratio], (first + 1) * (first + 2) // 2)
    assert np.array_equal(taps, taps[::-1])


@pytest.mark.parametrize("osr, ratio", OSRS)
def test_scale_of_known_sums(osr, ratio):
    cube = ratio ** 3
    words = decimator.scale([0, cube // 4, cube // 2, 3 * cube // 4, cube], ratio)
    print(f"R = {ratio}: words {words.tolist()}")
    assert words.tolist() == [-2 ** 23, -2 ** 22, 0, 2 ** 22, 2 ** 23 - 1]


def test_scale_refuses_a_sum_outside_the_range():
    with pytest.raises(decimator.DecimatorError):
        decimator.scale([64 ** 3 + 1], 64)
    with pytest.raises(decimator.DecimatorError):
        decimator.scale([-1], 64)


# full scale
@pytest.mark.parametrize("osr, ratio", OSRS)
def test_all_ones_and_all_zeros(osr, ratio):
    count = 1 + 8 * ratio
    for bit, word in ((1, 2 ** 23 - 1), (0, -2 ** 23)):
        expected = decimator.reference(column(bit, count), column(osr, count), column(0, count))
        print(f"R = {ratio}, all {bit}: {len(expected)} words {sorted(set(expected.values()))}")
        assert sorted(expected) == [(j + 1) * ratio for j in range(3, 8)]
        assert set(expected.values()) == {word}


# step response and latency
@pytest.mark.parametrize("osr, ratio", OSRS)
def test_step_follows_the_cumulative_kernel(osr, ratio):
    count = 1 + 10 * ratio
    step = 3 * ratio + ratio // 2 + 1
    bits = (np.arange(count) >= step).astype(np.int64)
    expected = decimator.reference(bits, column(osr, count), column(0, count))
    known = {(j + 1) * ratio: word_of(cumulative_kernel(ratio, (j + 1) * ratio - step), ratio) if (j + 1) * ratio >= step
             else -2 ** 23 for j in range(3, 10)}
    print(f"R = {ratio}, ones from edge {step}: {[expected[edge] for edge in sorted(expected)]}")
    assert expected == known
    assert len(set(known.values())) == 4

    # one edge of latency moves every word on the step
    late = decimator.reference(np.r_[0, bits[:-1]], column(osr, count), column(0, count))
    early = decimator.reference(np.r_[bits[1:], 1], column(osr, count), column(0, count))
    assert sum(late[edge] != known[edge] for edge in known) == 3
    assert sum(early[edge] != known[edge] for edge in known) == 3


def test_segment_words_agree_with_the_reference():
    bits = np.random.default_rng(3).integers(0, 2, 1 + 9 * 64)
    expected = decimator.reference(bits, column(0, bits.size), column(0, bits.size))
    words = decimator.segment_words(bits[1:], 64)
    assert {1 + last: word for last, word in words[3:]} == expected


# restarts
def test_restarts_and_fill_after_each():
    osrs = np.r_[column(0, 1 + 4 * 64 + 10), column(3, 5), column(1, 700), column(2, 100)]
    tests = column(0, osrs.size)
    tests[300:310] = 1
    windows = decimator.quiet_windows(osrs, tests)
    print(f"windows {windows}")
    assert windows == [(0, 256), (267, 273 + 4 * 128 - 1), (300, 310 + 4 * 128 - 1), (972, 1072)]
    expected = decimator.reference(np.ones(osrs.size, dtype=np.int64), osrs, tests)
    assert sorted(expected) == [256, 310 + 4 * 128 - 1, 310 + 5 * 128 - 1]


def test_record_restarts():
    douts, osrs, tests = decimator.read_stimulus(CASES / "decimator_record_good.txt")
    assert douts.tolist() == [0, 1, 0, 1, 1, 0, 1, 1]
    assert decimator.restarts(osrs, tests).tolist() == [True, True, False, False, True, True, False, True]


# comparison
def test_compare_finds_wrong_missing_and_extra_words():
    expected = {10: 1, 20: 2, 30: 3}
    assert decimator.compare(expected, dict(expected)) == ([], [], [])
    assert decimator.compare(expected, {10: 1, 20: 5, 40: 4}) == ([20], [30], [40])
    assert decimator.compare(expected, {}) == ([], [10, 20, 30], [])


# records
def test_record_round_trip(tmp_path):
    generator = np.random.default_rng(4)
    columns = [generator.integers(0, 2, 50), generator.integers(0, 4, 50), generator.integers(0, 2, 50)]
    decimator.write_stimulus(tmp_path / "record.txt", *columns)
    for written, read in zip(columns, decimator.read_stimulus(tmp_path / "record.txt")):
        assert np.array_equal(written, read)


@pytest.mark.parametrize("name", ["decimator_record_unknown_bit.txt", "decimator_record_short_line.txt",
                                  "decimator_record_osr_out_of_range.txt", "decimator_record_missing.txt"])
def test_bad_record_fails(name):
    print(f"record: {name} must fail")
    with pytest.raises(decimator.DecimatorError):
        decimator.read_stimulus(CASES / name)


def test_empty_record_fails(tmp_path):
    (tmp_path / "record.txt").write_text("")
    with pytest.raises(decimator.DecimatorError):
        decimator.read_stimulus(tmp_path / "record.txt")


# the RTL through the stream bench
def test_decimate_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    bits = np.random.default_rng(6).integers(0, 2, 8 * 64)
    words = decimator.decimate(bits, 64, "stream")
    expected = [word for _, word in decimator.segment_words(bits, 64)][decimator.UNFLAGGED_WORDS:]
    print(f"decimate: {len(words)} words")
    assert words.tolist() == expected
    # eight words from the stream's first bit, the first three not flagged
    assert len(words) == 5


# stream bench transcripts
def test_stream_transcript_gives_its_words():
    words = decimator.parse_stream((CASES / "decimator_stream_good.log").read_text(), 700)
    print(f"stream transcript: {words}")
    assert words == {512: 2 ** 23 - 1, 640: -1234}


@pytest.mark.parametrize("name", ["decimator_stream_truncated.log", "decimator_stream_garbled.log",
                                  "decimator_stream_unknown.log", "decimator_stream_duplicate.log",
                                  "decimator_stream_short.log", "decimator_stream_count.log"])
def test_bad_stream_transcript_fails(name):
    print(f"stream transcript: {name} must fail")
    with pytest.raises(decimator.DecimatorError):
        decimator.parse_stream((CASES / name).read_text(), 700)


def test_empty_stream_transcript_fails():
    with pytest.raises(decimator.DecimatorError):
        decimator.parse_stream("", 700)
