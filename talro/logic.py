# ==============================================================================
# logic.py  Icarus runs of the self-test logic's testbenches
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "logic"
CORNERS = BENCHES / "corners.txt"
LOGIC   = ROOT / "rtl" / "talro_selftest.sv"
MODEL   = ROOT / "rtl" / "talro_model.sv"

BENCH_SOURCES = (BENCHES / "talro_selftest_tb.sv", MODEL, LOGIC)
RESET_SOURCES = (BENCHES / "talro_selftest_reset_tb.sv", LOGIC)

# A guard against a hung simulator only. Every bench ends by clock count.
TIMEOUT_S = 300

NAME = re.compile(r"[a-z_][a-z0-9_]*")


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------------------

def read_corners(text, source="<text>"):
    """Return [(corner, [plusarg, ...])] from the corner table's text."""
    header = None
    corners = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source}:{number}"

        if header is None:
            if words[0] != "corner" or len(words) < 2:
                raise LogicError(f"{where}: expected a header line starting with 'corner'")
            for name in words[1:]:
                if not NAME.fullmatch(name):
                    raise LogicError(f"{where}: bad parameter name {name!r}")
            if len(set(words)) != len(words):
                raise LogicError(f"{where}: a parameter is named twice")
            header = words
            continue

        if len(words) != len(header):
            raise LogicError(f"{where}: {len(words)} columns, header has {len(header)}")
        if not NAME.fullmatch(words[0]):
            raise LogicError(f"{where}: bad corner name {words[0]!r}")
        if words[0] in (corner for corner, _ in corners):
            raise LogicError(f"{where}: corner {words[0]} given twice")
        plusargs = []
        for name, word in zip(header[1:], words[1:]):
            try:
                value = float(word)
            except ValueError:
                raise LogicError(f"{where}: {name} {word!r} is not a number") from None
            if not math.isfinite(value):
                raise LogicError(f"{where}: {name} {word!r} is not finite")
            plusargs.append(f"+{name}={word}")
        corners.append((words[0], plusargs))

    if not corners:
        raise LogicError(f"{source}: no corner")
    return corners


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_figure(text, name):
    """Return the one count printed as 'name = N'."""
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == name and words[1] == "=":
            if len(words) != 3 or not words[2].isdigit():
                raise LogicError(f"garbled result line {line.strip()!r}")
            values.append(int(words[2]))
    if not values:
        raise LogicError(f"the simulation printed no '{name} = N' line")
    if len(values) > 1:
        raise LogicError(f"the simulation printed {len(values)} '{name}' lines")
    return values[0]


def report_lines(text, prefix):
    return [line.strip() for line in text.splitlines() if line.startswith(prefix)]


def figure_with_report(text, name, prefix):
    """Return the figure and its report lines, which must be one per count."""
    value = read_figure(text, name)
    lines = report_lines(text, prefix)
    if len(lines) != value:
        raise LogicError(f"{name} = {value} with {len(lines)} '{prefix}' lines")
    return value, lines


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command[:2])} exited with {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def compile_bench(sources, folder, name):
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise LogicError(f"missing source {missing[0]}")
    image = Path(folder) / f"{name}.vvp"
    if image.exists():
        image.unlink()
    run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources], folder)
    if not image.is_file():
        raise LogicError(f"iverilog left no {image}")
    return image


def logic_bench(folder, corners_path=None, sources=None):
    corners_path = corners_path or CORNERS
    sources = sources or BENCH_SOURCES
    try:
        text = Path(corners_path).read_text()
    except OSError as error:
        raise LogicError(f"cannot read the corner table: {error}") from None
    corners = read_corners(text, str(corners_path))
    image = compile_bench(sources, folder, "logic_bench")

    total = 0
    for corner, plusargs in corners:
        output = run(["vvp", "-n", str(image), f"+corner={corner}"] + plusargs, folder)
        failures, lines = figure_with_report(output, "failures", "failed:")
        for line in report_lines(output, f"{corner}:"):
            print(line)
        for line in lines:
            print(f"{corner}: {line}")
        total += failures
    print(f"failures = {total}")


def logic_reset(folder, sources=None):
    image = compile_bench(sources or RESET_SOURCES, folder, "logic_reset")
    output = run(["vvp", "-n", str(image)], folder)
    unknown, lines = figure_with_report(output, "unknown_outputs", "unknown:")
    for line in lines:
        print(line)
    print(f"unknown_outputs = {unknown}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Under the sign-off command the run folder is its own. By hand, the runs go
# under build/logic.
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m talro.logic")
    parser.add_argument("test", choices=("bench", "reset"))
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR or build/logic/TEST")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        folder = ROOT / "build" / "logic" / arguments.test
    try:
        Path(folder).mkdir(parents=True, exist_ok=True)
        if arguments.test == "bench":
            logic_bench(folder)
        else:
            logic_reset(folder)
    except (OSError, LogicError) as error:
        print(f"logic {arguments.test}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
