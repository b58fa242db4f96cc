"""Gonlock production trim"""

import argparse
import math
import os
import re
import sys
from collections.abc import Mapping
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.realpath(__file__)))
DEFAULT_MODEL = os.path.join(ROOT, "model", "parameters.txt")
CODES = range(8)
WIDTH_COLUMNS = tuple(f"width_code{code}" for code in CODES)
MODEL_COLUMNS = ("corner", "shift") + WIDTH_COLUMNS
NO_WIDTH = "-"
MAX_SHIFT = 0.2

F0_MIN_GHZ = 25.0
F0_MAX_GHZ = 40.0
BAND_LOW_GHZ = 57.0
BAND_HIGH_GHZ = 66.0
MIN_OVERLAP_GHZ = 0.5
MIN_EDGE_MARGIN_GHZ = 0.5
PROBE_OFFSET_GHZ = 0.1
DEFAULT_PICKS_GHZ = (57.0, 59.25, 61.5, 63.75, 66.0)

# A limit met to within 1 Hz passes, so a window typed to sit exactly on a
# limit is not rejected by rounding in the last bit.
TOLERANCE_GHZ = 1e-9

EXIT_WRITE = 1
EXIT_INPUT = 2
EXIT_REJECTED = 3

NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class InputError(Exception):
    def __init__(self, messages):
        super().__init__("\n".join(messages))
        self.messages = list(messages)


@dataclass(frozen=True)
class Window:
    code: int
    f0: float
    low: float
    high: float

    def margin(self, frequency):
        return min(frequency - self.low, self.high - frequency)


@dataclass(frozen=True)
class Corner:
    name: str
    shift: float
    widths: tuple
    line: int


@dataclass(frozen=True)
class CodeModel:
    width: float
    shift: float
    source: str


@dataclass(frozen=True)
class WindowModel:
    codes: dict
    origin: str

    @classmethod
    def uniform(cls, width, shift, source, origin):
        return cls({code: CodeModel(width, shift, source) for code in CODES}, origin)

    def widths(self):
        return {code: model.width for code, model in self.codes.items()}

    def shifts(self):
        return {code: model.shift for code, model in self.codes.items()}

    def lines(self):
        ordered = sorted(self.codes.items())
        return ([f"width {code} {fraction_text(model.width)} {model.source}" for code, model in ordered]
                + [f"shift {code} {fraction_text(model.shift)} {model.source}" for code, model in ordered])


@dataclass
class Assessment:
    overlap: float | None
    edge_margin: float
    low_edge_margin: float
    high_edge_margin: float
    judged_codes: list
    reasons: list

    @property
    def accepted(self):
        return not self.reasons


def data_lines(text, source):
    """Yield (number, where, raw, fields) for each line that holds more than a comment."""
    for number, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split("#", 1)[0].split()
        if fields:
            yield number, f"{source}:{number}", raw, fields


def parse_measurements(text, source="measurements"):
    f0_by_code = {}
    errors = []

    for number, where, raw, fields in data_lines(text, source):
        if len(fields) != 2:
            errors.append(f"{where}: expected 'CODE F0_GHZ', got {raw.strip()!r}")
            continue
        code_text, value_text = fields

        # Check code
        if not INTEGER.fullmatch(code_text):
            errors.append(f"{where}: code {code_text!r} is not an integer")
            continue
        code = int(code_text)
        if code not in CODES:
            errors.append(f"{where}: code {code} is outside 0 to 7")
            continue

        # Check value
        if NON_FINITE.fullmatch(value_text):
            errors.append(f"{where}: code {code} has a non-finite value {value_text!r}")
            continue
        if not NUMBER.fullmatch(value_text):
            errors.append(f"{where}: code {code} has a non-numeric value {value_text!r}")
            continue
        value = float(value_text)
        if not F0_MIN_GHZ <= value <= F0_MAX_GHZ:
            errors.append(f"{where}: code {code} f0 {value_text} GHz is outside "
                          f"{F0_MIN_GHZ:g} to {F0_MAX_GHZ:g} GHz")
            continue

        if code in f0_by_code:
            errors.append(f"{where}: code {code} is repeated")
            continue
        f0_by_code[code] = value

    # Check completeness
    missing = [code for code in CODES if code not in f0_by_code]
    if missing and not errors:
        errors.append(f"{source}: no measurement for code "
                      + ", ".join(str(code) for code in missing))
    elif missing:
        errors.append(f"{source}: codes without a valid measurement: "
                      + ", ".join(str(code) for code in missing))
    if errors:
        raise InputError(errors)

    check_order(f0_by_code, source)
    return f0_by_code


def check_order(f0_by_code, source="measurements"):
    # Check in code order, before anything is sorted. The bank is binary, so
    # swapped code wires or swapped tester records break this order.
    errors = []
    for code in CODES[1:]:
        if not f0_by_code[code] < f0_by_code[code - 1]:
            errors.append(f"{source}: f0 does not fall from code {code - 1} "
                          f"({f0_by_code[code - 1]:g} GHz) to code {code} "
                          f"({f0_by_code[code]:g} GHz); check the code wiring "
                          f"and the order of the tester records")
    if errors:
        raise InputError(errors)


def check_width(width, name="width"):
    if not math.isfinite(width) or not 0.0 < width < 1.0:
        raise InputError([f"{name} {width!r} must lie between 0 and 1"])
    return width


def check_shift(shift):
    if not math.isfinite(shift) or not -MAX_SHIFT <= shift <= MAX_SHIFT:
        raise InputError([f"shift {shift!r} must lie between {-MAX_SHIFT:g} and {MAX_SHIFT:g}"])
    return shift


def read_number(text, name):
    if NON_FINITE.fullmatch(text):
        raise InputError([f"{name} {text!r} is not finite"])
    if not NUMBER.fullmatch(text):
        raise InputError([f"{name} {text!r} is not a number"])
    return float(text)


def parse_model(text, source="model"):
    header = None
    columns = {}
    corners = {}
    errors = []

    for number, where, raw, fields in data_lines(text, source):
        # Find the columns by name
        if header is None:
            header = fields
            missing = [name for name in MODEL_COLUMNS if name not in fields]
            repeated = [name for name in MODEL_COLUMNS if fields.count(name) > 1]
            if missing:
                errors.append(f"{where}: the header line has no column "
                              + ", ".join(missing))
            if repeated:
                errors.append(f"{where}: the header line repeats column "
                              + ", ".join(repeated))
            if errors:
                raise InputError(errors)
            columns = {name: fields.index(name) for name in MODEL_COLUMNS}
            continue

        # Check one corner
        if len(fields) != len(header):
            errors.append(f"{where}: expected {len(header)} fields as in the header, "
                          f"got {len(fields)}")
            continue
        name = fields[columns["corner"]]
        if name in corners:
            errors.append(f"{where}: corner {name} is repeated "
                          f"(first on line {corners[name].line})")
            continue
        try:
            shift = check_shift(read_number(fields[columns["shift"]], "shift"))
            widths = tuple(read_code_width(fields[columns[column]], column) for column in WIDTH_COLUMNS)
        except InputError as error:
            errors.append(f"{where}: corner {name}: {error}")
            continue
        corners[name] = Corner(name, shift, widths, number)

    if header is None:
        errors.append(f"{source}: no header line of column names")
    elif not corners and not errors:
        errors.append(f"{source}: no corner rows")

    # Check that every code has a width somewhere
    if corners and not errors:
        for code in CODES:
            if all(corner.widths[code] is None for corner in corners.values()):
                errors.append(f"{source}: code {code} has no width at any corner, "
                              f"only '{NO_WIDTH}' in {WIDTH_COLUMNS[code]}")
    if errors:
        raise InputError(errors)
    return list(corners.values())


def read_code_width(text, name):
    # A dash stands for a code that does not free-run at that corner
    if text == NO_WIDTH:
        return None
    return check_width(read_number(text, name), name)


def narrowest_corner(corners, code):
    # Break an exact tie by name, so the order of the rows never matters
    measured = [corner for corner in corners if corner.widths[code] is not None]
    return min(measured, key=lambda corner: (corner.widths[code], corner.name))


def read_window_model(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError([f"cannot read the model file {path}: {error}"]) from error
    corners = parse_model(text, path)
    codes = {}
    for code in CODES:
        corner = narrowest_corner(corners, code)
        codes[code] = CodeModel(corner.widths[code], corner.shift, f"model {corner.name}")
    return WindowModel(codes, path)


def make_windows(f0_by_code, width, shift):
    """Return the input windows, 2 f0 (1 + s - w/2) to 2 f0 (1 + s + w/2), in frequency order.

    width and shift are each one number for every code, or a mapping from code to
    number.
    """
    def of(value, code):
        return value[code] if isinstance(value, Mapping) else value

    windows = [Window(code, f0,
                      2.0 * f0 * (1.0 + of(shift, code) - of(width, code) / 2.0),
                      2.0 * f0 * (1.0 + of(shift, code) + of(width, code) / 2.0))
               for code, f0 in f0_by_code.items()]
    return sorted(windows, key=lambda window: window.low)


def best_window(windows, frequency):
    """Return the window with the largest margin at a frequency, whether it holds it or not.

    A negative margin tells how far the frequency lies outside the nearest
    window. On an exact tie the lower code wins.
    """
    return max(windows, key=lambda window: (window.margin(frequency), -window.code))


def pick_window(windows, frequency):
    """Return the window that holds a frequency with the largest margin, or None."""
    best = best_window(windows, frequency)
    return best if best.margin(frequency) >= 0.0 else None


def pick_path(windows, low=BAND_LOW_GHZ, high=BAND_HIGH_GHZ):
    """Return the windows picked from low to high in order, and the changes between them.

    Each change is (frequency, window below, window above). A window's margin
    rises at slope 1 from its lower end to its centre and falls at slope 1 to
    its upper end. Two margins become equal only where a rising side meets a
    falling one, at the middle of the two ends, or along sides that coincide,
    which end at a centre. The pick holds between those points, so it is taken
    at each of them and halfway to the next. With unequal widths a narrow
    window can lie inside a wide one and never be picked, so the pick can pass
    between windows that are not neighbours in frequency.
    """
    points = {low, high}
    for window in windows:
        for other in windows:
            points.add((window.high + other.low) / 2.0)
    points = sorted(point for point in points if low <= point <= high)

    # Take the pick at every point, and halfway to the next
    samples = []
    for left, right in zip(points, points[1:]):
        samples += [left, (left + right) / 2.0]
    samples.append(points[-1])

    # Keep each change, at the point on either side of it
    # Points sit at the even places of the samples.
    path = [best_window(windows, samples[0])]
    changes = []
    for index in range(1, len(samples)):
        window = best_window(windows, samples[index])
        if window != path[-1]:
            point = samples[index] if index % 2 == 0 else samples[index - 1]
            changes.append((point, path[-1], window))
            path.append(window)
    return path, changes


def assess(windows):
    """Judge a part from its windows.

    Each band edge is judged in the window that the pick gives it. Only the
    overlaps between windows that the pick passes between from 57 to 66 GHz
    are judged, because no input in the band is picked into any other
    window. An overlap that reaches into the guard band beside an edge is
    left out when the edge itself sits in the next window inward.
    """
    reasons = []

    # Judge band edges
    low_window = best_window(windows, BAND_LOW_GHZ)
    high_window = best_window(windows, BAND_HIGH_GHZ)
    low_margin = low_window.margin(BAND_LOW_GHZ)
    high_margin = high_window.margin(BAND_HIGH_GHZ)
    for edge, window, margin in ((BAND_LOW_GHZ, low_window, low_margin),
                                 (BAND_HIGH_GHZ, high_window, high_margin)):
        if margin < 0.0:
            reasons.append(f"{edge:g} GHz lies in no window, {-margin:.3f} GHz "
                           f"outside that of code {window.code}")
        elif margin < MIN_EDGE_MARGIN_GHZ - TOLERANCE_GHZ:
            reasons.append(f"{edge:g} GHz lies {margin:.3f} GHz inside the window of "
                           f"code {window.code}, less than {MIN_EDGE_MARGIN_GHZ:.3f} GHz")

    # Judge the windows that the pick passes between
    judged, _ = pick_path(windows)
    overlaps = []
    for lower, upper in zip(judged, judged[1:]):
        overlap = lower.high - upper.low
        overlaps.append(overlap)
        if overlap < MIN_OVERLAP_GHZ - TOLERANCE_GHZ:
            reasons.append(f"codes {lower.code} and {upper.code} overlap by "
                           f"{overlap:.3f} GHz, less than {MIN_OVERLAP_GHZ:.3f} GHz")

    return Assessment(overlap=min(overlaps) if overlaps else None,
                      edge_margin=min(low_margin, high_margin),
                      low_edge_margin=low_margin,
                      high_edge_margin=high_margin,
                      judged_codes=[window.code for window in judged],
                      reasons=reasons)


def pick_code(windows, frequency):
    window = pick_window(windows, frequency)
    if window is None:
        raise InputError([f"no window holds {frequency:.3f} GHz"])
    return window.code


def find_handovers(windows):
    """Return (frequency, code below, code above) where the pick changes in the band.

    The margins of the two windows are equal there, at the middle of their
    overlap. With unequal widths the two need not be neighbours in frequency.
    """
    return [(frequency, below.code, above.code) for frequency, below, above in pick_path(windows)[1]]


def ghz(value):
    # Round first, so -0.0004 prints as 0.000 and not -0.000
    return f"{round(value, 3) + 0.0:.3f}"


def fraction_text(value):
    # Add 0.0 first, so a shift of -0.0 prints as 0.000
    value += 0.0
    text = f"{value:.3f}"
    return text if float(text) == value else repr(value)


def format_table(windows, window_model, assessment, picks):
    """Return the code table as text.

    Lines starting with # are comments. Every other line is a keyword and
    fields separated by single spaces, so a Tcl script can read it with
    split and lindex. Frequencies are in GHz (f0 with four decimals, input
    frequencies with three). Each code's window runs from
    2 f0 (1 + S - W/2) to 2 f0 (1 + S + W/2) with its own W and S.

        width CODE W SOURCE       relative lock width of a code, one line a code,
                                  SOURCE is "model CORNER" or "option"
        shift CODE S SOURCE       relative centre shift of a code, one line a
                                  code, SOURCE as for width
        overlap_ghz X             smallest judged overlap, or none
        edge_margin_ghz Y         smaller margin of 57 and 66 GHz
        code CODE F0 LOW HIGH     one line a code, codes 0 to 7
        pick F CODE               code picked for an input frequency
        handover F BELOW ABOVE    pick changes from code BELOW to code ABOVE at F
        probe F CODE              follows each handover twice, for the inputs
                                  0.1 GHz below and above it
    """
    lines = ["# gonlock trim table", f"# lock window from {window_model.origin}"]
    lines += window_model.lines()
    lines.append("overlap_ghz " + ("none" if assessment.overlap is None else ghz(assessment.overlap)))
    lines.append(f"edge_margin_ghz {ghz(assessment.edge_margin)}")

    for window in sorted(windows, key=lambda window: window.code):
        lines.append(f"code {window.code} {window.f0:.4f} {ghz(window.low)} {ghz(window.high)}")

    for frequency in picks:
        lines.append(f"pick {ghz(frequency)} {pick_code(windows, frequency)}")

    for frequency, below, above in find_handovers(windows):
        lines.append(f"handover {ghz(frequency)} {below} {above}")
        for probe in (frequency - PROBE_OFFSET_GHZ, frequency + PROBE_OFFSET_GHZ):
            lines.append(f"probe {ghz(probe)} {pick_code(windows, probe)}")

    return "\n".join(lines) + "\n"


def write_atomically(path, text):
    temporary = f"{path}.tmp{os.getpid()}"
    try:
        with open(temporary, "w", encoding="ascii") as handle:
            handle.write(text)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def remove_stale(path):
    try:
        os.remove(path)
    except FileNotFoundError:
        pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="gonlock_trim.py",
        description="Check a gonlock part from its free-running frequencies "
                    "and write its code table.",
        epilog="Each code takes the width and shift of its narrowest corner in the model "
               "file, unless --width and --shift give every code the same ones. "
               "Exit status: 0 table written, 1 table not writable, 2 invalid input, "
               "3 part rejected. "
               "The figures overlap_ghz and edge_margin_ghz are printed "
               "whenever the measurements are valid.")
    parser.add_argument("measurements",
                        help="file of 'CODE F0_GHZ' lines, codes 0 to 7, # starts a comment")
    parser.add_argument("--out", required=True, help="code table to write")
    parser.add_argument("--model", default=None, metavar="FILE",
                        help="model parameter file, one row a corner "
                             "(default model/parameters.txt in the repository)")
    parser.add_argument("--width", type=float, default=None,
                        help="relative lock width of every code, given with --shift instead "
                             "of the model file")
    parser.add_argument("--shift", type=float, default=None,
                        help=f"relative shift of the window centre from 2 f0, "
                             f"-{MAX_SHIFT:g} to {MAX_SHIFT:g}, given with --width")
    parser.add_argument("--pick", type=float, action="append", default=[], metavar="F",
                        help="extra input frequency in GHz to pick a code for (repeatable)")
    return parser.parse_args(argv)


def fail(message, status):
    for line in message.splitlines():
        print(f"gonlock_trim: {line}", file=sys.stderr)
    return status


def input_error(error):
    return fail("\n".join(f"error: {message}" for message in error.messages), EXIT_INPUT)


def choose_window_model(arguments):
    if (arguments.width is None) != (arguments.shift is None):
        raise InputError(["give --width and --shift together, or neither"])
    if arguments.width is None:
        return read_window_model(arguments.model or DEFAULT_MODEL)
    if arguments.model is not None:
        raise InputError(["--model cannot be given with --width and --shift"])
    return WindowModel.uniform(check_width(arguments.width), check_shift(arguments.shift),
                               "option", "--width and --shift")


def run(arguments):
    # Check options
    inputs = (("measurement", arguments.measurements),
              ("model", arguments.model or DEFAULT_MODEL))
    for name, path in inputs:
        if os.path.exists(arguments.out) and os.path.exists(path) \
                and os.path.samefile(arguments.out, path):
            return fail(f"error: --out names the {name} file", EXIT_INPUT)

    # Remove the old table first, so a run that fails leaves no table from
    # another part for a testbench to read
    try:
        remove_stale(arguments.out)
    except OSError as error:
        return fail(f"error: cannot remove the old {arguments.out}: {error}", EXIT_WRITE)

    # Choose the lock window
    try:
        window_model = choose_window_model(arguments)
        for frequency in arguments.pick:
            if not math.isfinite(frequency):
                raise InputError([f"pick {frequency!r} is not a finite frequency"])
    except InputError as error:
        return input_error(error)
    for line in window_model.lines():
        print(line)

    # Read measurements
    try:
        with open(arguments.measurements, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        return fail(f"error: cannot read {arguments.measurements}: {error}", EXIT_INPUT)
    try:
        f0_by_code = parse_measurements(text, arguments.measurements)
    except InputError as error:
        return input_error(error)

    # Judge the part
    windows = make_windows(f0_by_code, window_model.widths(), window_model.shifts())
    assessment = assess(windows)
    overlap = "none" if assessment.overlap is None else ghz(assessment.overlap)
    print(f"overlap_ghz = {overlap}")
    print(f"edge_margin_ghz = {ghz(assessment.edge_margin)}")
    if not assessment.accepted:
        return fail("\n".join(f"rejected: {reason}" for reason in assessment.reasons),
                    EXIT_REJECTED)

    # Write table
    try:
        table = format_table(windows, window_model, assessment,
                             list(DEFAULT_PICKS_GHZ) + arguments.pick)
    except InputError as error:
        return input_error(error)
    try:
        write_atomically(arguments.out, table)
    except OSError as error:
        return fail(f"error: cannot write {arguments.out}: {error}", EXIT_WRITE)
    print(f"table written to {arguments.out}")
    return 0


def main(argv=None):
    return run(parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
