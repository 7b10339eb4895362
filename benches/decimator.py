"""FLANDS sinc3 decimator: reference words and the RTL's stream bench."""
import pathlib
import re
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/flands_decimator.sv", "benches/logic/decimator_stream_tb.sv"]
RATIOS = {0: 64, 1: 128, 2: 256}
HOLD = 3
UNFLAGGED_WORDS = 3
WORD_MAX = 2 ** 23 - 1
WORD_MIN = -2 ** 23

LINE_PATTERNS = {
    "word": re.compile(r"decimator: word (\d+) (-?\d+)"),
    "unknown": re.compile(r"decimator: unknown output after edge (-?\d+)"),
    "end": re.compile(r"decimator: end edges (\d+) words (\d+) unknown (\d+)"),
    "finish": re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)"),
}
STIMULUS_LINE = re.compile(r"([01]) ([0-3]) ([01])")


class DecimatorError(Exception):
    pass


def kernel(ratio):
    """The sinc3 impulse response: three boxcars of length R convolved, 3R - 2 taps summing to R^3."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def scale(sums, ratio):
    """Signed words from sinc3 sums y in 0..R^3: (2y - R^3) scaled to +/-2^23, saturated."""
    sums = np.asarray(sums, dtype=np.int64)
    if np.any(sums < 0) or np.any(sums > ratio ** 3):
        raise DecimatorError(f"sinc3 sum outside 0 to {ratio ** 3}")
    words = (2 * sums - ratio ** 3) * 2 ** 23 // ratio ** 3
    return np.clip(words, WORD_MIN, WORD_MAX)


def segment_words(bits, ratio):
    """Every word of one run of the filter from a cleared state: (bit index of the word's last bit, word).

    Word j is the sinc3 sum of the bits that end with bit (j + 1) R - 1, the bits before the run taken as 0.
    """
    bits = np.asarray(bits, dtype=np.int64)
    count = bits.size // ratio
    if count == 0:
        return []
    sums = np.convolve(bits, kernel(ratio))[ratio - 1:count * ratio:ratio]
    last = np.arange(1, count + 1) * ratio - 1
    return list(zip(last.tolist(), scale(sums, ratio).tolist()))


def reference(douts, osrs, tests):
    """Flagged words of a stimulus, one line a clock, as {edge: word}, computed apart from the RTL.

    An edge restarts the filter when test is high, osr is 3 (held) or osr differs from the line before
    (the line before the first counts as held). The bits of the edges after a restart run the filter until
    the next restart, and the first three words of each run are not flagged.
    """
    douts, osrs, tests = (np.asarray(values, dtype=np.int64) for values in (douts, osrs, tests))
    if not douts.size == osrs.size == tests.size:
        raise DecimatorError("stimulus columns differ in length")
    restart = restarts(osrs, tests)
    expected = {}
    edges = np.flatnonzero(restart).tolist() + [douts.size]
    for start, stop in zip(edges[:-1], edges[1:]):
        first = start + 1
        if first >= stop:
            continue
        ratio = RATIOS[int(osrs[first])]
        for index, (last, word) in enumerate(segment_words(douts[first:stop], ratio)):
            if index >= UNFLAGGED_WORDS:
                expected[first + last] = word
    return expected


def write_stimulus(path, douts, osrs, tests):
    """Stimulus file: one line a clock, 'dout osr test'."""
    lines = [f"{int(d)} {int(o)} {int(t)}" for d, o, t in zip(douts, osrs, tests)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_stimulus(path):
    """Columns dout, osr and test of a stimulus or record file, refused unless every line is 'dout osr test'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DecimatorError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = STIMULUS_LINE.fullmatch(line)
        if match is None:
            raise DecimatorError(f"{path.name} line {number} unparsed: {line!r}")
        rows.append([int(value) for value in match.groups()])
    if not rows:
        raise DecimatorError(f"{path.name} is empty")
    douts, osrs, tests = np.array(rows, dtype=np.int64).T
    return douts, osrs, tests


def restarts(osrs, tests):
    """Edges at which the filter restarts: test high, osr held, or osr unlike the line before."""
    osrs, tests = (np.asarray(values, dtype=np.int64) for values in (osrs, tests))
    previous = np.r_[HOLD, osrs[:-1]]
    return (tests != 0) | (osrs == HOLD) | (osrs != previous)


def quiet_windows(osrs, tests):
    """Edges (start, stop) from each run of restarts to the first flagged word after it, in which no word may come."""
    osrs = np.asarray(osrs, dtype=np.int64)
    restart = restarts(osrs, tests)
    windows = []
    edge = 0
    while edge < restart.size:
        if not restart[edge]:
            edge += 1
            continue
        start = edge
        while edge < restart.size and restart[edge]:
            edge += 1
        stop = restart.size
        if edge < restart.size:
            stop = min(stop, edge + (UNFLAGGED_WORDS + 1) * RATIOS[int(osrs[edge])] - 1)
        windows.append((start, stop))
    return windows


def compare(expected, words):
    """Edges of wrong, missing and extra words, each list sorted."""
    wrong = sorted(edge for edge in expected if edge in words and words[edge] != expected[edge])
    missing = sorted(edge for edge in expected if edge not in words)
    extra = sorted(edge for edge in words if edge not in expected)
    return wrong, missing, extra


def compile_stream(folder, root=ROOT):
    """The decimator and its stream bench compiled by Icarus into the folder."""
    tool = shutil.which("iverilog")
    if tool is None:
        raise DecimatorError("iverilog not found")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "decimator_stream.vvp"
    missing = [source for source in SOURCES if not (pathlib.Path(root) / source).is_file()]
    if missing:
        raise DecimatorError(f"missing {', '.join(missing)}")
    done = subprocess.run([tool, "-g2012", "-o", str(image), *[str(pathlib.Path(root) / s) for s in SOURCES]],
                          capture_output=True, text=True)
    if done.returncode:
        raise DecimatorError(f"the decimator does not compile:\n{done.stdout}{done.stderr}")
    return image


def parse_stream(text, lines):
    """{edge: word} from the stream bench's transcript of a stimulus of so many lines."""
    words = {}
    ended = False
    for line in text.splitlines():
        line = line.rstrip()
        kind = next((name for name, pattern in LINE_PATTERNS.items() if pattern.fullmatch(line)), None)
        if kind is None:
            raise DecimatorError(f"unparsed line: {line!r}")
        match = LINE_PATTERNS[kind].fullmatch(line)
        if kind == "finish":
            continue
        if ended:
            raise DecimatorError(f"line after the end: {line!r}")
        if kind == "unknown":
            raise DecimatorError(f"unknown output after edge {match.group(1)}")
        if kind == "word":
            edge, word = int(match.group(1)), int(match.group(2))
            if edge in words:
                raise DecimatorError(f"two words at edge {edge}")
            words[edge] = word
        if kind == "end":
            edges, count, unknowns = map(int, match.groups())
            if edges != lines:
                raise DecimatorError(f"the bench took {edges} edges of {lines} stimulus lines")
            if count != len(words) or unknowns:
                raise DecimatorError(f"end line gives {count} words and {unknowns} unknown, the transcript "
                                     f"{len(words)} and 0")
            ended = True
    if not ended:
        raise DecimatorError("transcript ends without its end line")
    return words


def run_stream(image, stimulus, folder, name="stream"):
    """Words that the RTL flags on a stimulus file, as {edge: word}."""
    tool = shutil.which("vvp")
    if tool is None:
        raise DecimatorError("vvp not found")
    image = pathlib.Path(image).resolve()
    stimulus = pathlib.Path(stimulus).resolve()
    lines = len(stimulus.read_text().splitlines())
    done = subprocess.run([tool, "-n", str(image), f"+stimulus={stimulus}"], cwd=folder, capture_output=True,
                          text=True)
    text = done.stdout + done.stderr
    (pathlib.Path(folder) / f"{name}.log").write_text(text)
    if done.returncode:
        raise DecimatorError(f"vvp exit code {done.returncode}")
    return parse_stream(text, lines)


def decimate(bits, ratio, folder, name="stream", root=ROOT):
    """The RTL's flagged words of a bit stream at one ratio, from the filter's start, in order."""
    osr = {value: key for key, value in RATIOS.items()}[ratio]
    folder = pathlib.Path(folder)
    image = compile_stream(folder, root)
    stimulus = folder / f"{name}.txt"
    bits = np.asarray(bits, dtype=np.int64)
    # one line first whose osr restarts the filter, so that the filter starts with the stream's first bit
    write_stimulus(stimulus, np.r_[0, bits], np.full(bits.size + 1, osr), np.zeros(bits.size + 1))
    words = run_stream(image, stimulus, folder, name)
    return np.array([words[edge] for edge in sorted(words)], dtype=np.int64)
