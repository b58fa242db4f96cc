"""Gonlock datasheet plots"""

import argparse
import math
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.realpath(__file__)))

BAND_LOW_GHZ = 57.0
BAND_HIGH_GHZ = 66.0
CODES = range(8)
SWEEP_HALF_GHZ = 10.0
CODE_COLUMNS = ("f0_code{}_ghz", "q_code{}", "eta_code{}", "swing_v_code{}")
MODEL_COLUMNS = ("corner", "shift", "model_lower_ghz", "model_upper_ghz", "lower_ghz", "upper_ghz") \
    + tuple(column.format(code) for column in CODE_COLUMNS for code in CODES)
# Plot 0.2 ns that the divide bench's lock test (1.5 to 2.6 ns) and the quad bench's
# run (2 to 3.1 ns) both cover
WINDOW_NS = (2.3, 2.5)
FLOOR_DBM = -30.0

FIGURE_SIZE = (6.4, 4.0)
DPI = 100
BAND_COLOUR = "#e8eef7"
CODE_COLOURS = plt.get_cmap("viridis")([code / 7.0 * 0.85 for code in CODES])
NOTE_SIZE = 7

PLOTS = ("windows", "lock_power", "output", "quadrature")


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def read_text(path, what):
    if not os.path.isfile(path):
        raise PlotError(f"no {what} at {path}")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def read_parameters(path):
    header = None
    rows = []
    for line_number, line in enumerate(read_text(path, "model parameter file").splitlines(), 1):
        where = f"{path}:{line_number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue

        # Find the columns by name
        if header is None:
            header = fields
            missing = [name for name in MODEL_COLUMNS if name not in header]
            if missing:
                raise PlotError(f"{where}: the header has no column {', '.join(missing)}")
            continue

        # Read one corner
        if len(fields) != len(header):
            raise PlotError(f"{where}: {len(fields)} fields against {len(header)} in the header")
        # Take a dash as a code that does not free-run at that corner
        row = {"corner": fields[header.index("corner")]}
        for name in MODEL_COLUMNS[1:]:
            text = fields[header.index(name)]
            if text == "-" and "_code" in name:
                row[name] = None
            else:
                row[name] = number(text, f"{where} {name}")
        rows.append(row)

    if not rows:
        raise PlotError(f"{path}: no corner rows")
    return rows


def model_edges(row, code, build):
    f0 = row[f"f0_code{code}_ghz"]
    program = os.path.join(build, "edges.vvp")
    settings = [("F0_GHZ", f"{f0:.6g}")]
    settings += [(name.upper(), f"{row[f'{name}_code{code}']:.6g}") for name in ("q", "eta", "swing_v")]
    settings.append(("SHIFT", f"{row['shift']:.6g}"))
    settings += [("LOW_GHZ", f"{2.0 * f0 - SWEEP_HALF_GHZ:.3f}"),
                 ("HIGH_GHZ", f"{2.0 * f0 + SWEEP_HALF_GHZ:.3f}")]

    # Build and run the edge finder in Icarus
    compile_command = ["iverilog", "-g2012", "-o", program]
    for name, value in settings:
        compile_command += ["-P", f"gonlock_edges.{name}={value}"]
    compile_command += [os.path.join(ROOT, "model", "gonlock.sv"),
                        os.path.join(ROOT, "model", "gonlock_edges.sv")]
    run(compile_command, f"compiling the edge finder for {row['corner']} code {code}")
    output = run(["vvp", "-n", program], f"the edge finder at {row['corner']} code {code}")

    # Read both edges
    edges = []
    for name in ("lower_ghz", "upper_ghz"):
        match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if not match:
            raise PlotError(f"the edge finder printed no {name} at {row['corner']} code {code}")
        edges.append(number(match.group(1), f"{name} at {row['corner']} code {code}"))
    return edges


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise PlotError(f"{command[0]} is not on PATH, needed for {what}") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-4:])
        raise PlotError(f"{what} failed with status {result.returncode}:\n{tail}")
    return result.stdout


def band(axes):
    axes.axvspan(BAND_LOW_GHZ, BAND_HIGH_GHZ, color=BAND_COLOUR, zorder=0, label="57 to 66 GHz")


def source_note(figure, text):
    figure.text(0.01, 0.01, text, fontsize=NOTE_SIZE, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}, {os.path.getsize(path) / 1024:.1f} kB")


def plot_windows(parameters, build, path):
    rows = read_parameters(parameters)
    os.makedirs(build, exist_ok=True)

    # Find every code's window in the model
    windows = {}
    for row in rows:
        for code in CODES:
            if any(row[column.format(code)] is None for column in CODE_COLUMNS):
                print(f"  {row['corner']:10s} code {code}: does not free-run, so it has no window")
                continue
            lower, upper = model_edges(row, code, build)
            windows[row["corner"], code] = (lower, upper)
            print(f"  {row['corner']:10s} code {code}: {lower:.2f} to {upper:.2f} GHz")
        print(f"  {row['corner']:10s} code 3 transistors: {row['lower_ghz']:.2f} to "
              f"{row['upper_ghz']:.2f} GHz, model bench {row['model_lower_ghz']:.2f} to "
              f"{row['model_upper_ghz']:.2f} GHz")

    # Stack the codes of each corner, code 0 on top
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    band(axes)
    gap = 1.5
    ticks = []
    for index, row in enumerate(rows):
        top = -index * (len(CODES) + gap)
        anchor = min(lower for (corner, _), (lower, _) in windows.items() if corner == row["corner"])
        for code in CODES:
            y = top - code
            if (row["corner"], code) not in windows:
                axes.text(anchor, y, f"{code}  does not free-run", fontsize=5.5,
                          ha="left", va="center", color="#c0392b")
                continue
            lower, upper = windows[row["corner"], code]
            axes.barh(y, upper - lower, left=lower, height=0.7, color=CODE_COLOURS[code],
                      label="timed model, code 0 to 7" if index == 0 and code == 3 else None)
            left = min(lower, row["lower_ghz"]) if code == 3 else lower
            axes.text(left - 0.3, y, str(code), fontsize=5.5, ha="right", va="center")
        y3 = top - 3
        axes.plot([row["lower_ghz"], row["upper_ghz"]], [y3, y3], linestyle="none",
                  marker="D", markersize=4.5, markerfacecolor="white", markeredgecolor="#c0392b",
                  markeredgewidth=1.4, label="transistors, code 3" if index == 0 else None)
        ticks.append((top - (len(CODES) - 1) / 2.0, row["corner"]))

    lowest = min([lower for lower, _ in windows.values()] + [row["lower_ghz"] for row in rows])
    highest = max([upper for _, upper in windows.values()] + [row["upper_ghz"] for row in rows])
    axes.set_xlim(lowest - 1.0, highest + 0.5)
    axes.set_yticks([tick for tick, _ in ticks], [name for _, name in ticks])
    axes.tick_params(axis="y", length=0)
    axes.set_xlabel("Input frequency (GHz)")
    axes.grid(axis="x", color="0.85", linewidth=0.6)
    axes.set_axisbelow(True)
    axes.legend(fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=3, frameon=False)
    figure.suptitle("Lock windows at 0 dBm, every code and corner", fontsize=10)
    source_note(figure, "timed model (model/parameters.txt), transistors: extracted core, schematic bias, buffer, quad stage, coil")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def read_lock_power(path):
    points = []
    header = None
    for line_number, line in enumerate(read_text(path, "lock power table").splitlines(), 1):
        where = f"{path}:{line_number}"
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]

        # Check the header
        if header is None:
            header = fields
            if header != ["fin_ghz", "lock_dbm"]:
                raise PlotError(f"{where}: expected the header 'fin_ghz,lock_dbm', got {text!r}")
            continue

        # Read one frequency, with no power when 0 dBm does not lock
        if len(fields) != 2:
            raise PlotError(f"{where}: expected 'fin_ghz,lock_dbm', got {text!r}")
        fin = number(fields[0], f"{where} fin_ghz")
        power = number(fields[1], f"{where} lock_dbm") if fields[1] else None
        if power is not None and power > 0.0:
            raise PlotError(f"{where}: {power:g} dBm is above the 0 dBm that the search starts at")
        points.append((fin, power))

    if header is None:
        raise PlotError(f"{path}: no header line")
    if not points:
        raise PlotError(f"{path}: no frequencies")
    return sorted(points)


def plot_lock_power(table, path):
    points = read_lock_power(table)
    locked = [(fin, power) for fin, power in points if power is not None]
    unlocked = [fin for fin, power in points if power is None]
    for fin, power in points:
        print(f"  {fin:.2f} GHz: " + ("no lock at 0 dBm" if power is None else f"{power:.1f} dBm"))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    band(axes)
    if locked:
        axes.plot([fin for fin, _ in locked], [power for _, power in locked], marker="o",
                  markersize=4, color="#1f4e8c", label="locks from this power up")

    # Mark inputs that still lock at the floor, whose power is only an upper bound
    floored = [fin for fin, power in locked if power <= FLOOR_DBM + 1e-9]
    if floored:
        axes.plot(floored, [FLOOR_DBM] * len(floored), linestyle="none", marker="v",
                  markersize=7, color="#1f4e8c",
                  label=f"still locks at {FLOOR_DBM:g} dBm, the floor of the search")
    if unlocked:
        axes.plot(unlocked, [0.0] * len(unlocked), linestyle="none", marker="x", markersize=6,
                  markeredgewidth=1.5, color="#c0392b", label="no lock at 0 dBm")
    axes.axhline(0.0, color="0.5", linewidth=0.8, linestyle="--")

    lowest = min([power for _, power in locked], default=-10.0)
    axes.set_ylim(min(lowest - 3.0, -10.0), 3.0)
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Input power to lock (dBm)")
    axes.set_title("Input power needed to lock, code 3, typ", fontsize=10)
    axes.grid(color="0.85", linewidth=0.6)
    axes.set_axisbelow(True)
    axes.legend(fontsize=7, loc="lower right")
    source_note(figure, "extracted core, schematic bias, buffer, quadrature stage and coil: typ, 50 ohm source")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def read_waveform(path):
    times = []
    values = []
    for line_number, line in enumerate(read_text(path, "output waveform").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise PlotError(f"{path}:{line_number}: expected a time and a voltage, got {line!r}")
        times.append(number(fields[0], f"{path}:{line_number} time"))
        values.append(number(fields[1], f"{path}:{line_number} voltage"))
    return times, values


def window_points(waveform):
    times, values = read_waveform(waveform)

    # Allow 0.01 ps at each end, so that points written on the window's ends count
    start, stop = (limit * 1e-9 for limit in WINDOW_NS)
    slack = 1e-14
    if not times or times[0] > start + slack or times[-1] < stop - slack:
        raise PlotError(f"{waveform} does not cover {WINDOW_NS[0]} to {WINDOW_NS[1]} ns")

    # Keep the window, in ps and mV
    shown = [(time * 1e12, value * 1e3) for time, value in zip(times, values)
             if start - slack <= time <= stop + slack]
    peak = max(abs(value) for _, value in shown)
    print(f"  {waveform}: {len(shown)} points from {WINDOW_NS[0]} to {WINDOW_NS[1]} ns, "
          f"peak {peak:.0f} mV")
    return shown


def plot_waves(waves, ylabel, title, note, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for shown, label, colour in waves:
        axes.plot([time for time, _ in shown], [value for _, value in shown],
                  color=colour, linewidth=1.2, label=label)
    axes.axhline(0.0, color="0.5", linewidth=0.8)
    axes.set_xlim(WINDOW_NS[0] * 1e3, WINDOW_NS[1] * 1e3)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    if len(waves) > 1:
        axes.legend(loc="upper right", fontsize=8)
    axes.grid(color="0.85", linewidth=0.6)
    source_note(figure, note)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def plot_output(waveform, path):
    plot_waves([(window_points(waveform), "outp - outn", "#1f4e8c")], "outp - outn (mV)",
               "Differential output into the latch load, 61.5 GHz in, code 3, 0 dBm",
               "extracted core, schematic bias, buffer, quadrature stage and coil: typ, divide bench",
               path)


def plot_quadrature(waveform_i, waveform_q, path):
    plot_waves([(window_points(waveform_i), "outip - outin", "#1f4e8c"),
                (window_points(waveform_q), "outqp - outqn", "#c0392b")],
               "Differential output (mV)",
               "I and Q into their latch loads, 61.5 GHz in, code 3, 0 dBm",
               "extracted core, schematic bias, buffer, quadrature stage and coil: typ, quad bench",
               path)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Write the datasheet's plots.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to write, any of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--parameters", default=os.path.join(ROOT, "model", "parameters.txt"),
                        help="model parameter file, one row a corner")
    parser.add_argument("--lock-power", default=os.path.join(ROOT, "doc", "lock_power.csv"),
                        help="lock power table, fin_ghz,lock_dbm")
    parser.add_argument("--waveform",
                        default=os.path.join(ROOT, "build", "datasheet", "spec", "divide", "typ",
                                             "fixed.txt"),
                        help="divide bench's output waveform at 61.5 GHz, time and volts")
    parser.add_argument("--quadrature",
                        default=os.path.join(ROOT, "build", "datasheet_quad", "spec", "quad", "typ",
                                             "quad"),
                        help="quad bench's run at 61.5 GHz, without the _i.txt and _q.txt endings")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "datasheet"),
                        help="folder for the edge finder's build")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    for name in arguments.plots:
        if name not in PLOTS:
            parser.error(f"unknown plot {name!r}, choose from {', '.join(PLOTS)}")
    arguments.plots = list(dict.fromkeys(arguments.plots or PLOTS))
    return arguments


def report(message):
    for line in message.splitlines():
        print(f"plots.py: error: {line}", file=sys.stderr)
    return 1


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)
    arguments = parse_arguments(argv)
    out = arguments.out
    steps = {
        "windows": (arguments.parameters, "model parameter file",
                    lambda: plot_windows(arguments.parameters, arguments.build,
                                         os.path.join(out, "datasheet_windows.png"))),
        "lock_power": (arguments.lock_power, "lock power table",
                       lambda: plot_lock_power(arguments.lock_power,
                                               os.path.join(out, "datasheet_lock_power.png"))),
        "output": (arguments.waveform, "output waveform",
                   lambda: plot_output(arguments.waveform,
                                       os.path.join(out, "datasheet_output.png"))),
        "quadrature": (arguments.quadrature + "_q.txt", "Q output waveform",
                       lambda: plot_quadrature(arguments.quadrature + "_i.txt",
                                               arguments.quadrature + "_q.txt",
                                               os.path.join(out, "datasheet_quadrature.png"))),
    }

    # Check every input first, because the windows take minutes of Icarus runs
    missing = []
    for name in arguments.plots:
        path, what, _ = steps[name]
        if not os.path.isfile(path):
            missing.append(f"no {what} at {path}")
            if name == "lock_power":
                missing.append("the lock power table comes from make lock-power, "
                               "so make it first, or give another file with --lock-power")
    if missing:
        return report("\n".join(missing))

    # Write each plot
    os.makedirs(out, exist_ok=True)
    for name in arguments.plots:
        print(f"plot {name}")
        try:
            steps[name][2]()
        except PlotError as error:
            return report(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
