"""Tests of the gonlock trim procedure"""

import re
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

# Hand values below assume a window centred on 2 f0 with w = 0.06, so the runs
# that check them pass both options and do not follow the default model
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

# Judged overlaps 6|5 1.202, 5|4 1.334, 4|3 1.078, 3|2 1.3116, 2|1 0.7256
KNOWN_OVERLAP = 0.7256

# 57 - 53.932 = 3.068 (code 6), 67.0736 - 66 = 1.0736 (code 2)
KNOWN_EDGE_MARGIN = 1.0736

# 63.75 GHz: code 3 margin 0.728, code 2 margin 0.5836
KNOWN_PICKS = {57.0: 5, 59.25: 4, 61.5: 3, 63.75: 3, 66.0: 2}

# Middle of each overlap inside 57 to 66 GHz
KNOWN_HANDOVERS = [(58.867, 5, 4), (61.261, 4, 3), (63.8222, 3, 2)]


def run_trim(tmp_path, case, *options, table=None):
    table = table or tmp_path / "table.txt"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / case), "--out", str(table), *options],
        capture_output=True, text=True, timeout=60, cwd=ROOT)
    return result, table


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


def test_default_model_is_provisional(tmp_path):
    result, table = run_trim(tmp_path, "known.txt")
    assert result.returncode == 0, result.stderr
    text = table.read_text()
    assert "# width 0.085, provisional" in text
    assert "# shift 0.013, provisional" in text
    records = read_table(table)
    assert records["width"] == [["0.085", "constant"]]
    assert records["shift"] == [["0.013", "constant"]]


def test_default_model_matches_options(tmp_path):
    default, default_table = run_trim(tmp_path, "known.txt", table=tmp_path / "default.txt")
    explicit, explicit_table = run_trim(tmp_path, "known.txt", "--shift", "0.013", "--width", "0.085",
                                        table=tmp_path / "explicit.txt")
    assert default.returncode == 0, default.stderr
    assert explicit.returncode == 0, explicit.stderr
    assert read_table(default_table)["code"] == read_table(explicit_table)["code"]


def test_out_of_band_codes_not_judged():
    # Overlaps 7|6 0.452 and 1|0 0.030 lie outside 56.5 to 66.5 GHz (s = 0, w = 0.06)
    f0_by_code = gonlock_trim.parse_measurements((CASES / "known.txt").read_text())
    assessment = gonlock_trim.assess(gonlock_trim.make_windows(f0_by_code, 0.06, 0.0))
    assert assessment.used_codes == [6, 5, 4, 3, 2, 1]
    assert assessment.overlap == pytest.approx(KNOWN_OVERLAP, abs=MHZ)
    assert assessment.low_edge_margin == pytest.approx(3.068, abs=MHZ)
    assert assessment.high_edge_margin == pytest.approx(1.0736, abs=MHZ)
    assert assessment.accepted


# Invalid measurements

def test_swapped_code_wires(tmp_path):
    result, table = run_trim(tmp_path, "swapped.txt")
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
    result, table = run_trim(tmp_path, case)
    assert_refused(result, table, 2)
    assert message in result.stderr
    assert "overlap_ghz" not in result.stdout


def test_missing_file(tmp_path):
    result, table = run_trim(tmp_path, "no_such_file.txt")
    assert_refused(result, table, 2)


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


def test_guard_band_window_judged(tmp_path):
    # Code 6 reaches 56.55 GHz, so its 0.484 GHz overlap with code 5 counts
    result, table = run_trim(tmp_path, "guard_low.txt", *CENTRED)
    assert_refused(result, table, 3)
    assert figure(result, "overlap_ghz") == pytest.approx(0.48409, abs=MHZ)
    assert figure(result, "edge_margin_ghz") == pytest.approx(0.934, abs=MHZ)
    assert "codes 6 and 5" in result.stderr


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
    result, table = run_trim(tmp_path, "known.txt", "--pick", "80")
    assert_refused(result, table, 2)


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
    assert records["width"] == [["0.120", "command_line"]]
    assert records["shift"] == [["0.000", "command_line"]]
    assert "# width 0.120, taken from the command line" in table.read_text()
    assert "provisional" not in table.read_text()


def test_width_option_keeps_default_shift(tmp_path):
    result, table = run_trim(tmp_path, "known.txt", "--width", "0.12")
    assert result.returncode == 0, result.stderr
    records = read_table(table)
    assert records["width"] == [["0.120", "command_line"]]
    assert records["shift"] == [["0.013", "constant"]]
    assert "# shift 0.013, provisional" in table.read_text()


@pytest.mark.parametrize("width", ["0", "-0.06", "nan", "inf", "1.5"])
def test_invalid_width(tmp_path, width):
    result, table = run_trim(tmp_path, "known.txt", "--width", width)
    assert_refused(result, table, 2)


# Shift option

# Known part at s = -0.04 and w = 0.10, each window 2 f0 (0.96 - 0.05) to
# 2 f0 (0.96 + 0.05), that is 1.82 f0 to 2.02 f0:
#   code 4: 1.82 * 30.0 = 54.6 to 2.02 * 30.0 = 60.6, centre 57.6 = 0.96 * 60
#   code 2: 1.82 * 32.56 = 59.2592 to 2.02 * 32.56 = 65.7712
# A sign error would put code 4 at 59.4 to 65.4, a doubled shift at 52.2 to
# 58.2 and a halved one at 55.8 to 61.8.
SHIFTED = ("--shift", "-0.04", "--width", "0.10")
SHIFTED_WINDOWS = {4: (54.6, 60.6), 2: (59.2592, 65.7712)}

# Codes 6 (to 56.156) and 7 (to 53.328) lie below 56.5 GHz and are not judged.
# Overlaps 5|4 3.778, 4|3 3.634, 3|2 3.9668, 2|1 3.5272, 1|0 3.018.
# Code 0 starts at 66.066, so 66 GHz sits in code 1 (to 69.084): 3.084.
# 57 GHz sits in code 5 (from 52.598): 4.402.
SHIFTED_OVERLAP = 3.018
SHIFTED_EDGE_MARGIN = 3.084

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
    assert records["shift"] == [["-0.040", "command_line"]]
    assert "# shift -0.040, taken from the command line" in table.read_text()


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
    result, table = run_trim(tmp_path, "known.txt", f"--shift={shift}")
    assert_refused(result, table, 2)
    assert "shift" in result.stderr
    assert "overlap_ghz" not in result.stdout


@pytest.mark.parametrize("shift", [-0.2, 0.0, 0.2])
def test_shift_limits_inclusive(shift):
    assert gonlock_trim.check_shift(shift) == shift
