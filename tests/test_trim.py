"""Tests of the gonlock trim procedure"""

import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "trim" / "gonlock_trim.py"
CASES = ROOT / "tests" / "cases" / "trim"

sys.path.insert(0, str(SCRIPT.parent))
import gonlock_trim  # noqa: E402

MHZ = 1e-3

# Hand values below assume a window centred on 2 f0 with w = 0.06. Every run
# passes both options or --model, so no test reads model/parameters.txt.
CENTRED = ("--shift", "0", "--width", "0.06")

# Known part, windows by hand at s = 0 and w = 0.06 (1.94 f0 to 2.06 f0)
KNOWN_WINDOWS = {
    0: (70.422, 74.778),
    1: (66.348, 70.452),
    2: (63.1664, 67.0736),
    3: (60.722, 64.478),
    4: (58.200, 61.800),
    5: (56.066, 59.534),
    6: (53.932, 57.268),
    7: (51.216, 54.384),
}

# 57 GHz is picked into code 5, min(57 - 56.066, 59.534 - 57) = 0.934, ahead
# of code 6, min(3.068, 57.268 - 57) = 0.268. 66 GHz is picked into code 2,
# min(2.8336, 67.0736 - 66) = 1.0736, and code 1 starts above it.
KNOWN_EDGE_MARGIN = 0.934

# Judged overlaps from code 5 to code 2: 5|4 1.334, 4|3 1.078, 3|2 1.3116.
# Outside them lie 6|5 1.202 and 2|1 0.7256.
KNOWN_OVERLAP = 1.078

# 63.75 GHz: code 3 margin 0.728, code 2 margin 0.5836
KNOWN_PICKS = {57.0: 5, 59.25: 4, 61.5: 3, 63.75: 3, 66.0: 2}

# Middle of each overlap inside 57 to 66 GHz
KNOWN_HANDOVERS = [(58.867, 5, 4), (61.261, 4, 3), (63.8222, 3, 2)]


def run_trim(tmp_path, case, *options, table=None, script=SCRIPT, cwd=ROOT):
    table = table or tmp_path / "table.txt"
    result = subprocess.run(
        [sys.executable, str(script), str(CASES / case), "--out", str(table), *options],
        capture_output=True, text=True, timeout=60, cwd=cwd)
    return result, table


def copy_script(tmp_path, model_case=None):
    # Copy the script into a repository of its own, with model_case as its
    # model/parameters.txt, and return the copy and a working directory
    # outside that repository
    root = tmp_path / "repository"
    (root / "trim").mkdir(parents=True)
    script = root / "trim" / SCRIPT.name
    shutil.copy(SCRIPT, script)
    if model_case is not None:
        (root / "model").mkdir()
        shutil.copy(CASES / model_case, root / "model" / "parameters.txt")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    return script, elsewhere


def figure(result, name):
    matches = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
    assert len(matches) == 1, f"{name} not printed once:\n{result.stdout}{result.stderr}"
    return float(matches[0])


def read_table(table):
    records = {}
    for line in table.read_text().splitlines():
        if line.startswith("#"):
            continue
        keyword, *fields = line.split()
        records.setdefault(keyword, []).append(fields)
    return records


def window_ends(records, code):
    for fields in records["code"]:
        if int(fields[0]) == code:
            return float(fields[2]), float(fields[3])
    raise AssertionError(f"code {code} missing from table")


def stdout_lines(result, keyword):
    return [line for line in result.stdout.splitlines() if line.split()[:1] == [keyword]]


def per_code(value, source):
    # Table or output fields of one width or shift line a code, the same for every code
    return [[str(code), value, *source.split()] for code in range(8)]


def assert_refused(result, table, status):
    assert result.returncode == status, result.stdout + result.stderr
    assert not table.exists(), "a table was written"
    assert result.stderr.strip(), "no reason given"


# Known table

def test_known_table_figures(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", *CENTRED)
    assert result.returncode == 0, result.stderr
    assert figure(result, "overlap_ghz") == pytest.approx(KNOWN_OVERLAP, abs=MHZ)
    assert figure(result, "edge_margin_ghz") == pytest.approx(KNOWN_EDGE_MARGIN, abs=MHZ)

    records = read_table(table)
    assert float(records["overlap_ghz"][0][0]) == pytest.approx(KNOWN_OVERLAP, abs=MHZ)
    assert float(records["edge_margin_ghz"][0][0]) == pytest.approx(KNOWN_EDGE_MARGIN, abs=MHZ)


def test_known_table_windows(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", *CENTRED)
    assert result.returncode == 0, result.stderr
    records = read_table(table)

    assert [int(fields[0]) for fields in records["code"]] == list(range(8))
    for code in (4, 2):
        low, high = window_ends(records, code)
        assert low == pytest.approx(KNOWN_WINDOWS[code][0], abs=MHZ)
        assert high == pytest.approx(KNOWN_WINDOWS[code][1], abs=MHZ)


def test_known_table_picks(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", *CENTRED)
    assert result.returncode == 0, result.stderr
    picks = {float(fields[0]): int(fields[1]) for fields in read_table(table)["pick"]}
    assert picks == KNOWN_PICKS


def test_known_table_handovers(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", *CENTRED)
    assert result.returncode == 0, result.stderr
    records = read_table(table)

    handovers = [(float(f), int(below), int(above)) for f, below, above in records["handover"]]
    assert len(handovers) == len(KNOWN_HANDOVERS)
    for (frequency, below, above), expected in zip(handovers, KNOWN_HANDOVERS):
        assert frequency == pytest.approx(expected[0], abs=MHZ)
        assert (below, above) == expected[1:]

    # Check probes either side of each handover
    probes = [(float(f), int(code)) for f, code in records["probe"]]
    expected_probes = []
    for frequency, below, above in KNOWN_HANDOVERS:
        expected_probes += [(frequency - 0.1, below), (frequency + 0.1, above)]
    assert len(probes) == len(expected_probes)
    for (frequency, code), (expected_frequency, expected_code) in zip(probes, expected_probes):
        assert frequency == pytest.approx(expected_frequency, abs=MHZ)
        assert code == expected_code


def test_judged_span():
    # Overlaps 7|6 0.452, 6|5 1.202, 2|1 0.7256 and 1|0 0.030 are not judged
    f0_by_code = gonlock_trim.parse_measurements((CASES / "known.txt").read_text())
    assessment = gonlock_trim.assess(gonlock_trim.make_windows(f0_by_code, 0.06, 0.0))
    assert assessment.judged_codes == [5, 4, 3, 2]
    assert assessment.overlap == pytest.approx(KNOWN_OVERLAP, abs=MHZ)
    assert assessment.low_edge_margin == pytest.approx(0.934, abs=MHZ)
    assert assessment.high_edge_margin == pytest.approx(1.0736, abs=MHZ)
    assert assessment.accepted


def test_band_edge_in_no_window():
    # 57 GHz falls in the gap from 56.8 to 57.3 GHz, 0.2 GHz above code 6.
    # 66 GHz sits in code 4, so codes 6 to 4 are judged: a gap of 0.5 GHz
    # between 6 and 5, then 1.0 GHz of overlap between 5 and 4.
    windows = [gonlock_trim.Window(code=6, f0=28.0, low=54.0, high=56.8),
               gonlock_trim.Window(code=5, f0=29.0, low=57.3, high=60.0),
               gonlock_trim.Window(code=4, f0=31.0, low=59.0, high=67.0)]
    assessment = gonlock_trim.assess(windows)
    assert assessment.low_edge_margin == pytest.approx(-0.2, abs=MHZ)
    assert assessment.high_edge_margin == pytest.approx(1.0, abs=MHZ)
    assert assessment.judged_codes == [6, 5, 4]
    assert assessment.overlap == pytest.approx(-0.5, abs=MHZ)
    assert not assessment.accepted
    assert any("57 GHz lies in no window, 0.200 GHz outside that of code 6" in reason
               for reason in assessment.reasons)


# Invalid measurements

def test_swapped_code_wires(tmp_path):
    result, table = run_trim(tmp_path, "swapped.txt", *CENTRED)
    assert_refused(result, table, 2)
    assert "does not fall" in result.stderr
    assert "overlap_ghz" not in result.stdout


@pytest.mark.parametrize("case, message", [
    ("nan.txt", "non-finite"),
    ("inf.txt", "non-finite"),
    ("nonnumeric.txt", "non-numeric"),
    ("high.txt", "outside 25 to 40 GHz"),
    ("low.txt", "outside 25 to 40 GHz"),
    ("missing.txt", "no measurement for code 5"),
    ("repeated.txt", "code 4 is repeated"),
    ("garbled.txt", "expected 'CODE F0_GHZ'"),
    ("code8.txt", "code 8 is outside 0 to 7"),
    ("negative_code.txt", "code -1 is outside 0 to 7"),
    ("noninteger_code.txt", "code '3.0' is not an integer"),
])
def test_invalid_measurements(tmp_path, case, message):
    result, table = run_trim(tmp_path, case, *CENTRED)
    assert_refused(result, table, 2)
    assert message in result.stderr
    assert "overlap_ghz" not in result.stdout


def test_missing_file(tmp_path):
    result, table = run_trim(tmp_path, "no_such_file.txt", *CENTRED)
    assert_refused(result, table, 2)
    assert "cannot read" in result.stderr and "no_such_file.txt" in result.stderr


# Rejected parts

def test_top_edge_miss(tmp_path):
    result, table = run_trim(tmp_path, "edge_66.txt", *CENTRED)
    assert_refused(result, table, 3)
    assert figure(result, "edge_margin_ghz") == pytest.approx(0.19995, abs=MHZ)
    assert figure(result, "overlap_ghz") == pytest.approx(1.078, abs=MHZ)
    assert "66 GHz" in result.stderr


def test_bottom_edge_miss(tmp_path):
    result, table = run_trim(tmp_path, "edge_57.txt", *CENTRED)
    assert_refused(result, table, 3)
    assert figure(result, "edge_margin_ghz") == pytest.approx(0.199904, abs=MHZ)
    assert "57 GHz" in result.stderr


def test_overlap_below_limit_rejected(tmp_path):
    result, table = run_trim(tmp_path, "overlap_04.txt", *CENTRED)
    assert_refused(result, table, 3)
    assert figure(result, "overlap_ghz") == pytest.approx(0.400054, abs=MHZ)
    assert "codes 4 and 3" in result.stderr


def test_overlap_above_limit_accepted(tmp_path):
    result, table = run_trim(tmp_path, "overlap_06.txt", *CENTRED)
    assert result.returncode == 0, result.stderr
    assert table.exists()
    assert figure(result, "overlap_ghz") == pytest.approx(0.60008, abs=MHZ)


def test_guard_low_accepted(tmp_path):
    # Code 6 ends at 56.55009 GHz, 0.484 GHz into code 5, but 57 GHz is held
    # by code 5 with min(0.934, 2.534) and lies 0.450 GHz above code 6
    result, table = run_trim(tmp_path, "guard_low.txt", *CENTRED)
    assert result.returncode == 0, result.stderr
    assert table.exists()
    assert figure(result, "overlap_ghz") == pytest.approx(1.078, abs=MHZ)
    assert figure(result, "edge_margin_ghz") == pytest.approx(0.934, abs=MHZ)
    picks = {float(fields[0]): int(fields[1]) for fields in read_table(table)["pick"]}
    assert picks == KNOWN_PICKS

    f0_by_code = gonlock_trim.parse_measurements((CASES / "guard_low.txt").read_text())
    windows = gonlock_trim.make_windows(f0_by_code, 0.06, 0.0)
    assessment = gonlock_trim.assess(windows)
    assert assessment.judged_codes == [5, 4, 3, 2]
    assert assessment.low_edge_margin == pytest.approx(0.934, abs=MHZ)
    assert assessment.high_edge_margin == pytest.approx(1.0736, abs=MHZ)
    window = {window.code: window for window in windows}
    assert window[6].high - window[5].low == pytest.approx(0.48409, abs=MHZ)


def test_guard_high_accepted(tmp_path):
    # Code 1 starts at 66.348 GHz, 0.396 GHz into code 2 (to 66.744), but
    # 66 GHz is held by code 2 with min(3.144, 0.744) and lies 0.348 GHz below
    # code 1. Judged: 5|4 1.334, 4|3 1.078, 3|2 64.478 - 62.856 = 1.622.
    result, table = run_trim(tmp_path, "guard_high.txt", *CENTRED)
    assert result.returncode == 0, result.stderr
    assert figure(result, "overlap_ghz") == pytest.approx(1.078, abs=MHZ)
    assert figure(result, "edge_margin_ghz") == pytest.approx(0.744, abs=MHZ)

    # 63.75 GHz: code 2 margin 0.894, code 3 0.728
    records = read_table(table)
    picks = {float(fields[0]): int(fields[1]) for fields in records["pick"]}
    assert picks == {57.0: 5, 59.25: 4, 61.5: 3, 63.75: 2, 66.0: 2}

    # Middle of 2|1 lies at 66.546 GHz, above the band
    handovers = [(float(f), int(below), int(above)) for f, below, above in records["handover"]]
    expected = [(58.867, 5, 4), (61.261, 4, 3), (63.667, 3, 2)]
    assert len(handovers) == len(expected)
    for (frequency, below, above), (expected_frequency, *codes) in zip(handovers, expected):
        assert frequency == pytest.approx(expected_frequency, abs=MHZ)
        assert [below, above] == codes

    f0_by_code = gonlock_trim.parse_measurements((CASES / "guard_high.txt").read_text())
    assessment = gonlock_trim.assess(gonlock_trim.make_windows(f0_by_code, 0.06, 0.0))
    assert assessment.judged_codes == [5, 4, 3, 2]
    assert assessment.high_edge_margin == pytest.approx(0.744, abs=MHZ)


def test_stale_table_removed(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("stale\n")
    result, table = run_trim(tmp_path, "overlap_04.txt", *CENTRED, table=table)
    assert_refused(result, table, 3)


# Picking

@pytest.mark.parametrize("order", [1, -1])
def test_pick_larger_margin(order):
    lower = gonlock_trim.Window(code=3, f0=31.0, low=60.0, high=64.0)
    upper = gonlock_trim.Window(code=2, f0=32.0, low=62.0, high=66.0)
    windows = [lower, upper][::order]

    # 62.5 GHz: margins 1.5 (code 3) and 0.5 (code 2)
    assert gonlock_trim.pick_code(windows, 62.5) == 3

    # 63.5 GHz: margins 0.5 (code 3) and 1.5 (code 2)
    assert gonlock_trim.pick_code(windows, 63.5) == 2

    # 61.0 GHz: held by code 3 alone
    assert gonlock_trim.pick_code(windows, 61.0) == 3

    with pytest.raises(gonlock_trim.InputError):
        gonlock_trim.pick_code(windows, 66.5)


def test_pick_tie_goes_to_lower_code():
    # 63 GHz lies 1 GHz inside both windows
    lower = gonlock_trim.Window(code=3, f0=31.0, low=60.0, high=64.0)
    upper = gonlock_trim.Window(code=2, f0=32.0, low=62.0, high=66.0)
    assert gonlock_trim.pick_code([lower, upper], 63.0) == 2
    assert gonlock_trim.pick_code([upper, lower], 63.0) == 2


def test_extra_pick(tmp_path):
    # 56.0 GHz lies in code 6 alone, 54.0 GHz in 7 (margin 0.384) and 6 (0.068)
    result, table = run_trim(tmp_path, "known.txt", *CENTRED, "--pick", "56.0", "--pick", "54.0")
    assert result.returncode == 0, result.stderr
    picks = {float(fields[0]): int(fields[1]) for fields in read_table(table)["pick"]}
    assert picks == {**KNOWN_PICKS, 56.0: 6, 54.0: 7}


def test_pick_outside_every_window(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", *CENTRED, "--pick", "80")
    assert_refused(result, table, 2)
    assert "no window holds 80.000 GHz" in result.stderr


# Unequal widths

def test_handover_passes_over_a_nested_window():
    # Code 4 (58.5 to 60.5) lies inside code 5 (55 to 61), whose margin is the larger
    # throughout, so the pick goes from code 5 straight to code 3 at the middle of
    # their overlap, (61 + 59.5) / 2. Neighbours in frequency would give 5 to 4 at
    # 59.75 and 4 to 3 at 60.0.
    windows = [gonlock_trim.Window(code=5, f0=29.0, low=55.0, high=61.0),
               gonlock_trim.Window(code=4, f0=29.8, low=58.5, high=60.5),
               gonlock_trim.Window(code=3, f0=31.3, low=59.5, high=65.5)]
    assert gonlock_trim.find_handovers(windows) == [(60.25, 5, 3)]
    assert gonlock_trim.pick_code(windows, 60.15) == 5
    assert gonlock_trim.pick_code(windows, 60.35) == 3

    # Only the overlap that the pick crosses is judged, 61 - 59.5
    assessment = gonlock_trim.assess(windows)
    assert assessment.judged_codes == [5, 3]
    assert assessment.overlap == pytest.approx(1.5, abs=MHZ)


def test_handover_of_unequal_neighbours():
    # A wide code 4 (57 to 64, centre 60.5) and a narrow code 3 (62 to 64.5, centre
    # 63.25): the margins 64 - f and f - 62 are equal at 63.0, the middle of the
    # overlap, not at the middle of the centres, 61.875
    windows = [gonlock_trim.Window(code=4, f0=30.0, low=57.0, high=64.0),
               gonlock_trim.Window(code=3, f0=31.5, low=62.0, high=64.5),
               gonlock_trim.Window(code=2, f0=33.0, low=63.5, high=70.5)]
    handovers = gonlock_trim.find_handovers(windows)
    assert [(below, above) for _, below, above in handovers] == [(4, 3), (3, 2)]
    assert handovers[0][0] == pytest.approx(63.0, abs=MHZ)
    assert handovers[1][0] == pytest.approx(64.0, abs=MHZ)
    assert gonlock_trim.pick_code(windows, 62.9) == 4
    assert gonlock_trim.pick_code(windows, 63.1) == 3


def scan_changes(windows, step):
    # Pick at every step across the band and record each change of code
    changes = []
    count = round((gonlock_trim.BAND_HIGH_GHZ - gonlock_trim.BAND_LOW_GHZ) / step)
    previous = None
    for index in range(count + 1):
        frequency = gonlock_trim.BAND_LOW_GHZ + index * step
        code = gonlock_trim.best_window(windows, frequency).code
        if previous is not None and code != previous:
            changes.append((frequency, previous, code))
        previous = code
    return changes


def test_handovers_match_a_fine_scan():
    # Random parts with a width of their own for each code, against a 2 MHz scan
    generator = random.Random(20240611)
    step = 2e-3
    compared = 0
    nested = 0
    for _ in range(100):
        f0 = sorted((generator.uniform(26.0, 36.0) for _ in range(8)), reverse=True)
        widths = {code: generator.uniform(0.02, 0.2) for code in range(8)}
        shifts = {code: generator.uniform(-0.02, 0.02) for code in range(8)}
        windows = gonlock_trim.make_windows(dict(enumerate(f0)), widths, shifts)
        handovers = gonlock_trim.find_handovers(windows)
        scanned = scan_changes(windows, step)

        # Skip the rare part with two changes within a scan step
        if any(b[0] - a[0] < 3 * step for a, b in zip(handovers, handovers[1:])):
            continue
        assert [(below, above) for _, below, above in handovers] \
            == [(below, above) for _, below, above in scanned]
        for (frequency, _, _), (scan, _, _) in zip(handovers, scanned):
            assert scan - step <= frequency <= scan + 1e-9
        compared += len(handovers)
        nested += any(a.low <= b.low and b.high <= a.high for a in windows for b in windows if a != b)
    assert compared > 200
    assert nested > 10


# Width option

def test_width_option(tmp_path):
    # Code 4 at s = 0 and w = 0.12: 1.88 * 30 to 2.12 * 30
    result, table = run_trim(tmp_path, "known.txt", "--shift", "0", "--width", "0.12")
    assert result.returncode == 0, result.stderr
    records = read_table(table)
    low, high = window_ends(records, 4)
    assert low == pytest.approx(56.4, abs=MHZ)
    assert high == pytest.approx(63.6, abs=MHZ)
    assert high - low == pytest.approx(2 * (61.8 - 58.2), abs=MHZ)
    assert records["width"] == per_code("0.120", "option")
    assert records["shift"] == per_code("0.000", "option")
    assert "# lock window from --width and --shift" in table.read_text()
    assert stdout_lines(result, "width") == [f"width {code} 0.120 option" for code in range(8)]
    assert stdout_lines(result, "shift") == [f"shift {code} 0.000 option" for code in range(8)]


@pytest.mark.parametrize("options", [("--width", "0.12"), ("--shift", "0.01")])
def test_width_and_shift_go_together(tmp_path, options):
    result, table = run_trim(tmp_path, "known.txt", *options)
    assert_refused(result, table, 2)
    assert "give --width and --shift together" in result.stderr


def test_model_and_options_refused(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", *CENTRED,
                             "--model", str(CASES / "model_parameters.txt"))
    assert_refused(result, table, 2)
    assert "--model cannot be given with --width and --shift" in result.stderr


@pytest.mark.parametrize("width", ["0", "-0.06", "nan", "inf", "1.5"])
def test_invalid_width(tmp_path, width):
    result, table = run_trim(tmp_path, "known.txt", "--shift", "0", f"--width={width}")
    assert_refused(result, table, 2)
    assert "width" in result.stderr and "must lie between 0 and 1" in result.stderr


# Shift option

# Known part at s = -0.04 and w = 0.10, each window 2 f0 (0.96 - 0.05) to
# 2 f0 (0.96 + 0.05), that is 1.82 f0 to 2.02 f0:
#   code 4: 1.82 * 30.0 = 54.6 to 2.02 * 30.0 = 60.6, centre 57.6 = 0.96 * 60
#   code 2: 1.82 * 32.56 = 59.2592 to 2.02 * 32.56 = 65.7712
# A sign error would put code 4 at 59.4 to 65.4, a doubled shift at 52.2 to
# 58.2 and a halved one at 55.8 to 61.8.
SHIFTED = ("--shift", "-0.04", "--width", "0.10")
SHIFTED_WINDOWS = {4: (54.6, 60.6), 2: (59.2592, 65.7712)}

# 57 GHz is picked into code 4, min(57 - 54.6, 60.6 - 57) = 2.4, ahead of
# code 5 (1.378) and code 3 (0.034). Code 0 starts at 66.066 and code 2 ends at
# 65.7712, so 66 GHz sits in code 1 alone, min(66 - 62.244, 69.084 - 66) = 3.084.
# Judged overlaps from code 4 to code 1: 4|3 3.634, 3|2 3.9668, 2|1 3.5272.
# Outside them lie 5|4 3.778 and 1|0 3.018.
SHIFTED_OVERLAP = 3.5272
SHIFTED_EDGE_MARGIN = 2.4

# 57.0: code 4 margin 2.4, code 5 1.378, code 3 0.034
# 59.25: code 3 margin 2.284, code 4 1.35
# 61.5: code 2 margin 2.2408, code 3 1.726
# 63.75: code 2 margin 2.0212, code 1 1.506
# 66.0: code 1 alone, margin 3.084
SHIFTED_PICKS = {57.0: 4, 59.25: 3, 61.5: 2, 63.75: 2, 66.0: 1}

# Middles of overlaps 4|3 (60.6 + 56.966) / 2, 3|2 (63.226 + 59.2592) / 2 and
# 2|1 (65.7712 + 62.244) / 2. That of 5|4 falls at 56.489, below 57 GHz.
SHIFTED_HANDOVERS = [(58.783, 4, 3), (61.2426, 3, 2), (64.0076, 2, 1)]


def test_shift_window_ends(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", *SHIFTED)
    assert result.returncode == 0, result.stderr
    records = read_table(table)
    for code, (low, high) in SHIFTED_WINDOWS.items():
        assert window_ends(records, code) == pytest.approx((low, high), abs=MHZ)
    assert records["shift"] == per_code("-0.040", "option")
    assert records["width"] == per_code("0.100", "option")


def test_shift_figures_and_picks(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", *SHIFTED)
    assert result.returncode == 0, result.stderr
    assert figure(result, "overlap_ghz") == pytest.approx(SHIFTED_OVERLAP, abs=MHZ)
    assert figure(result, "edge_margin_ghz") == pytest.approx(SHIFTED_EDGE_MARGIN, abs=MHZ)

    records = read_table(table)
    picks = {float(fields[0]): int(fields[1]) for fields in records["pick"]}
    assert picks == SHIFTED_PICKS
    handovers = [(float(f), int(below), int(above)) for f, below, above in records["handover"]]
    assert len(handovers) == len(SHIFTED_HANDOVERS)
    for (frequency, below, above), expected in zip(handovers, SHIFTED_HANDOVERS):
        assert frequency == pytest.approx(expected[0], abs=MHZ)
        assert (below, above) == expected[1:]


def test_shift_sign(tmp_path):
    # Code 4 at w = 0.10: 2 * 30 * (1 + s -+ 0.05), so each 0.04 of shift
    # moves both ends by 2.4 GHz. s = +0.04 gives 59.4 to 65.4, s = 0 gives
    # 57.0 to 63.0 and s = -0.04 gives 54.6 to 60.6.
    ends = {}
    for shift, expected in (("0.04", (59.4, 65.4)), ("0", (57.0, 63.0)), ("-0.04", (54.6, 60.6))):
        result, table = run_trim(tmp_path, "known.txt", "--shift", shift, "--width", "0.10",
                                 table=tmp_path / f"table_{shift}.txt")
        assert result.returncode == 0, result.stderr
        ends[shift] = window_ends(read_table(table), 4)
        assert ends[shift] == pytest.approx(expected, abs=MHZ)
    assert ends["0.04"][0] > ends["0"][0] > ends["-0.04"][0]
    assert ends["0.04"][1] > ends["0"][1] > ends["-0.04"][1]


@pytest.mark.parametrize("shift", ["nan", "inf", "-inf", "0.5", "-0.5", "0.21", "-0.21"])
def test_invalid_shift(tmp_path, shift):
    result, table = run_trim(tmp_path, "known.txt", "--width", "0.06", f"--shift={shift}")
    assert_refused(result, table, 2)
    assert "shift" in result.stderr
    assert "overlap_ghz" not in result.stdout


@pytest.mark.parametrize("shift", [-0.2, 0.0, 0.2])
def test_shift_limits_inclusive(shift):
    assert gonlock_trim.check_shift(shift) == shift


# Model parameter file

# Every code's narrowest corner is slow_hot, w = 0.1136 and s = 0.0123, so each window
# is 2 f0 (1.0123 -+ 0.0568), that is 1.911 f0 to 2.1382 f0:
#   code 4: 1.911 * 30.0 = 57.33 to 2.1382 * 30.0 = 64.146
# typ would give 55.62 to 63.9 and fast_cold 54.18 to 63.3. A doubled width
# would give 53.922 to 67.554 and a shift of the wrong sign 55.854 to 62.67.
MODEL_WINDOW_4 = (57.33, 64.146)

# 57 GHz is picked into code 6 (53.1258 to 59.44196), min(3.8742, 2.44196),
# ahead of code 5 (55.2279 to 61.79398) at 1.7721. 66 GHz is picked into
# code 2 (62.22216 to 69.619792), min(3.77784, 3.619792), ahead of code 3
# (to 66.92566) at 0.92566 and code 1 (from 65.3562) at 0.6438.
# Judged overlaps from code 6 to code 2: 6|5 4.21406, 5|4 4.46398,
# 4|3 64.146 - 59.8143 = 4.3317, 3|2 4.7035.
MODEL_OVERLAP = 4.21406
MODEL_EDGE_MARGIN = 2.44196


@pytest.mark.parametrize("model", ["model_parameters.txt", "model_parameters_reversed.txt"])
def test_model_takes_narrowest_corner(tmp_path, model):
    result, table = run_trim(tmp_path, "known.txt", "--model", str(CASES / model))
    assert result.returncode == 0, result.stderr
    assert stdout_lines(result, "width") == [f"width {code} 0.1136 model slow_hot" for code in range(8)]
    assert stdout_lines(result, "shift") == [f"shift {code} 0.0123 model slow_hot" for code in range(8)]
    assert figure(result, "overlap_ghz") == pytest.approx(MODEL_OVERLAP, abs=MHZ)
    assert figure(result, "edge_margin_ghz") == pytest.approx(MODEL_EDGE_MARGIN, abs=MHZ)

    records = read_table(table)
    assert records["width"] == per_code("0.1136", "model slow_hot")
    assert records["shift"] == per_code("0.0123", "model slow_hot")
    assert window_ends(records, 4) == pytest.approx(MODEL_WINDOW_4, abs=MHZ)
    assert f"# lock window from {CASES / model}" in table.read_text()


def test_model_matches_options(tmp_path):
    model, model_table = run_trim(tmp_path, "known.txt",
                                  "--model", str(CASES / "model_parameters.txt"),
                                  table=tmp_path / "model.txt")
    option, option_table = run_trim(tmp_path, "known.txt", "--width", "0.1136", "--shift", "0.0123",
                                    table=tmp_path / "option.txt")
    assert model.returncode == 0, model.stderr
    assert option.returncode == 0, option.stderr
    for keyword in ("code", "pick", "handover", "probe"):
        assert read_table(model_table)[keyword] == read_table(option_table)[keyword]


def test_parse_model_columns_by_name():
    # The shared width column holds 0.15 to 0.17 and must not be read
    for case in ("model_parameters.txt", "model_parameters_reversed.txt"):
        corners = gonlock_trim.parse_model((CASES / case).read_text(), case)
        by_name = {corner.name: (corner.widths, corner.shift) for corner in corners}
        assert by_name == {"slow_hot": ((0.1136,) * 8, 0.0123),
                           "typ": ((0.138,) * 8, -0.004),
                           "fast_cold": ((0.152,) * 8, -0.021)}
        for code in range(8):
            assert gonlock_trim.narrowest_corner(corners, code).name == "slow_hot"


def test_narrowest_tie_ignores_order():
    first = gonlock_trim.Corner("typ", 0.01, (0.1,) * 8, 3)
    second = gonlock_trim.Corner("slow_hot", -0.01, (0.1,) * 8, 4)
    assert gonlock_trim.narrowest_corner([first, second], 3).name == "slow_hot"
    assert gonlock_trim.narrowest_corner([second, first], 3).name == "slow_hot"


def test_narrowest_skips_dashes():
    # Code 7 has a dash at slow_hot, where every other code is narrowest
    typ = gonlock_trim.Corner("typ", 0.0, (0.12,) * 7 + (0.11,), 3)
    slow_hot = gonlock_trim.Corner("slow_hot", 0.01, (0.10,) * 7 + (None,), 4)
    fast_hot = gonlock_trim.Corner("fast_hot", -0.01, (0.13,) * 7 + (0.09,), 5)
    corners = [typ, slow_hot, fast_hot]
    assert [gonlock_trim.narrowest_corner(corners, code).name for code in range(8)] \
        == ["slow_hot"] * 7 + ["fast_hot"]


# Each code takes its own narrowest corner in model_unequal_widths.txt:
#   code  corner     w      s      window, 2 f0 (1 + s -+ w/2)
#   0     typ        0.100   0.00  72.6 * 0.95   = 68.97    to 72.6 * 1.05   = 76.23
#   1     slow_hot   0.100   0.01  68.4 * 0.96   = 65.664   to 68.4 * 1.06   = 72.504
#   2     fast_hot   0.115  -0.01  65.12 * 0.9325 = 60.7244 to 65.12 * 1.0475 = 68.2132
#   3     slow_hot   0.125   0.01  62.6 * 0.9475 = 59.3135  to 62.6 * 1.0725 = 67.1385
#   4     slow_hot   0.100   0.01  60.0 * 0.96   = 57.6     to 60.0 * 1.06   = 63.6
#   5     fast_hot   0.105  -0.01  57.8 * 0.9375 = 54.1875  to 57.8 * 1.0425 = 60.2565
#   6     slow_hot   0.095   0.01  55.6 * 0.9625 = 53.515   to 55.6 * 1.0575 = 58.797
#   7     fast_hot   0.085  -0.01  52.8 * 0.9475 = 50.028   to 52.8 * 1.0325 = 54.516
# Code 7 has a dash at slow_hot. One corner for every code would give code 4
# 57.6 to 63.6 only at slow_hot, and code 5 54.91 to 61.85 there.
UNEQUAL_SOURCES = {0: "typ", 1: "slow_hot", 2: "fast_hot", 3: "slow_hot",
                   4: "slow_hot", 5: "fast_hot", 6: "slow_hot", 7: "fast_hot"}
UNEQUAL_WIDTHS = {0: "0.100", 1: "0.100", 2: "0.115", 3: "0.125",
                  4: "0.100", 5: "0.105", 6: "0.095", 7: "0.085"}
UNEQUAL_SHIFTS = {"typ": "0.000", "slow_hot": "0.010", "fast_hot": "-0.010"}
UNEQUAL_WINDOWS = {0: (68.97, 76.23), 2: (60.7244, 68.2132), 4: (57.6, 63.6),
                   5: (54.1875, 60.2565), 7: (50.028, 54.516)}

# 57 GHz is picked into code 5, min(2.8125, 3.2565), ahead of code 6 at 1.797.
# 66 GHz is picked into code 2, min(5.2756, 2.2132), ahead of code 3 at 1.1385.
# Judged overlaps 5|4 60.2565 - 57.6 = 2.6565, 4|3 4.2865 and 3|2 6.4141.
UNEQUAL_OVERLAP = 2.6565
UNEQUAL_EDGE_MARGIN = 2.2132

# 59.25: code 4 1.65, code 5 1.0065. 61.5: code 3 2.1865, code 4 2.1.
# 63.75: code 3 3.3885, code 2 3.0256.
UNEQUAL_PICKS = {57.0: 5, 59.25: 4, 61.5: 3, 63.75: 3, 66.0: 2}
UNEQUAL_HANDOVERS = [(58.92825, 5, 4), (61.45675, 4, 3), (63.93145, 3, 2)]


def test_model_unequal_widths(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", "--model", str(CASES / "model_unequal_widths.txt"))
    assert result.returncode == 0, result.stderr
    assert figure(result, "overlap_ghz") == pytest.approx(UNEQUAL_OVERLAP, abs=MHZ)
    assert figure(result, "edge_margin_ghz") == pytest.approx(UNEQUAL_EDGE_MARGIN, abs=MHZ)

    records = read_table(table)
    assert records["width"] == [[str(code), UNEQUAL_WIDTHS[code], "model", UNEQUAL_SOURCES[code]]
                                for code in range(8)]
    assert records["shift"] == [[str(code), UNEQUAL_SHIFTS[UNEQUAL_SOURCES[code]], "model",
                                 UNEQUAL_SOURCES[code]] for code in range(8)]
    for code, ends in UNEQUAL_WINDOWS.items():
        assert window_ends(records, code) == pytest.approx(ends, abs=MHZ)

    picks = {float(fields[0]): int(fields[1]) for fields in records["pick"]}
    assert picks == UNEQUAL_PICKS
    handovers = [(float(f), int(below), int(above)) for f, below, above in records["handover"]]
    assert len(handovers) == len(UNEQUAL_HANDOVERS)
    for (frequency, below, above), expected in zip(handovers, UNEQUAL_HANDOVERS):
        assert frequency == pytest.approx(expected[0], abs=MHZ)
        assert (below, above) == expected[1:]


@pytest.mark.parametrize("case, message", [
    ("swapped.txt", "does not fall"),
    ("missing.txt", "no measurement for code 5"),
])
def test_invalid_measurements_with_model(tmp_path, case, message):
    result, table = run_trim(tmp_path, case, "--model", str(CASES / "model_unequal_widths.txt"))
    assert_refused(result, table, 2)
    assert message in result.stderr
    assert "overlap_ghz" not in result.stdout


def test_default_model_beside_script(tmp_path):
    # Run a copy from another directory, so only the script's own location
    # can lead it to model/parameters.txt
    script, elsewhere = copy_script(tmp_path, "model_parameters_reversed.txt")
    result, table = run_trim(tmp_path, "known.txt", script=script, cwd=elsewhere)
    assert result.returncode == 0, result.stderr
    records = read_table(table)
    assert records["width"] == per_code("0.1136", "model slow_hot")
    assert records["shift"] == per_code("0.0123", "model slow_hot")
    assert window_ends(records, 4) == pytest.approx(MODEL_WINDOW_4, abs=MHZ)
    model = script.parent.parent / "model" / "parameters.txt"
    assert f"# lock window from {model}" in table.read_text()


def test_default_model_missing(tmp_path):
    script, elsewhere = copy_script(tmp_path)
    result, table = run_trim(tmp_path, "known.txt", script=script, cwd=elsewhere)
    assert_refused(result, table, 2)
    assert "cannot read the model file" in result.stderr
    assert str(Path("model") / "parameters.txt") in result.stderr
    assert "overlap_ghz" not in result.stdout


def test_options_skip_default_model(tmp_path):
    script, elsewhere = copy_script(tmp_path, "model_nan_width.txt")
    result, table = run_trim(tmp_path, "known.txt", "--width", "0.1", "--shift", "-0.04",
                             script=script, cwd=elsewhere)
    assert result.returncode == 0, result.stderr
    records = read_table(table)
    assert records["width"] == per_code("0.100", "option")
    assert window_ends(records, 4) == pytest.approx((54.6, 60.6), abs=MHZ)


@pytest.mark.parametrize("case, message", [
    ("model_missing_column.txt", "model_missing_column.txt:2: the header line has no column shift\n"),
    ("model_nan_width.txt", "model_nan_width.txt:4: corner typ: width_code2 'nan' is not finite"),
    ("model_repeated_corner.txt",
     "model_repeated_corner.txt:5: corner slow_hot is repeated (first on line 3)"),
    ("model_no_header.txt",
     "model_no_header.txt:2: the header line has no column corner, shift, width_code0, width_code1"),
    ("model_empty.txt", "model_empty.txt: no header line of column names"),
    ("model_no_rows.txt", "model_no_rows.txt: no corner rows"),
    ("model_percent_width.txt",
     "model_percent_width.txt:5: corner fast_cold: width_code3 15.2 must lie between 0 and 1"),
    ("model_shift_range.txt",
     "model_shift_range.txt:3: corner slow_hot: shift 0.4 must lie between -0.2 and 0.2"),
    ("model_nonnumeric_shift.txt", "model_nonnumeric_shift.txt:4: corner typ: shift '-' is not a number"),
    ("model_short_row.txt", "model_short_row.txt:4: expected 12 fields as in the header, got 11"),
    ("model_garbled_width.txt", "model_garbled_width.txt:3: corner typ: width_code4 '0.1O0' is not a number"),
    ("model_code_dashes.txt",
     "model_code_dashes.txt: code 6 has no width at any corner, only '-' in width_code6"),
])
def test_invalid_model(tmp_path, case, message):
    result, table = run_trim(tmp_path, "known.txt", "--model", str(CASES / case))
    assert_refused(result, table, 2)
    assert message in result.stderr
    assert "overlap_ghz" not in result.stdout
    assert not stdout_lines(result, "width")


def test_missing_model_file(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", "--model", str(CASES / "no_such_model.txt"))
    assert_refused(result, table, 2)
    assert "cannot read the model file" in result.stderr
    assert "no_such_model.txt" in result.stderr
    assert "overlap_ghz" not in result.stdout


def test_out_names_model_file(tmp_path):
    model = tmp_path / "parameters.txt"
    shutil.copy(CASES / "model_parameters.txt", model)
    result, _ = run_trim(tmp_path, "known.txt", "--model", str(model), table=model)
    assert result.returncode == 2
    assert "--out names the model file" in result.stderr
    assert model.read_text() == (CASES / "model_parameters.txt").read_text()
