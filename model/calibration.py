"""Band calibration in Icarus."""
import math
import pathlib
import re
import shutil
import subprocess
import sys

from model.clock_model import CODES

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "band_cal.sv"
VCO = ROOT / "benches" / "band_cal_vco.sv"
SEARCH_BENCH = ROOT / "benches" / "band_cal_run_tb.sv"
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class CalibrationError(RuntimeError):
    pass


def progress(text):
    print(f"calibration: {text}", file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise CalibrationError(f"{name} is not installed")
    return path


def simulate(sources, folder, name, plusargs=()):
    """Compile SOURCES with Icarus into FOLDER and run them; return stdout.

    The benches stop themselves by simulated time, so no wall-clock limit is set.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"

    # compile
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        log.write_text(result.stdout + result.stderr)
        raise CalibrationError(f"{name}: iverilog failed ({result.returncode}): {result.stderr.strip()}")

    # run
    command = [tool("vvp"), "-n", str(image), *plusargs]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CalibrationError(f"{name}: vvp failed ({result.returncode}): {result.stderr.strip()}")
    return result.stdout


def bench_lines(text):
    """The bench's own lines, without the simulator's $finish notice."""
    return [line.strip() for line in text.splitlines() if line.strip() and not FINISH_LINE.match(line.strip())]


def read_figures(text, names):
    """Read NAME = integer for each name, in order, from the last lines of TEXT.

    A watchdog line, a missing or repeated figure, or a value that is not a
    whole number raises CalibrationError.
    """
    lines = bench_lines(text)
    for line in lines:
        if line.startswith("watchdog"):
            raise CalibrationError(f"the bench stopped by its watchdog: {line}")
    if len(lines) < len(names):
        raise CalibrationError(f"the output ends before its figures {', '.join(names)}")
    figures = {}
    for name, line in zip(names, lines[-len(names):]):
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line)
        if not match:
            raise CalibrationError(f"expected '{name} = N' in the last lines, found {line!r}")
        figures[name] = int(match.group(1))
    for name in names:
        if sum(1 for line in lines if line.startswith(f"{name} ")) != 1:
            raise CalibrationError(f"{name} is printed more than once")
    return figures


def write_table(table_hz, path):
    """Write sixteen tank frequencies in Hz, one a line."""
    values = [float(value) for value in table_hz]
    if len(values) != CODES:
        raise CalibrationError(f"a band table holds {CODES} frequencies, not {len(values)}")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise CalibrationError("band table frequencies must be finite and positive")
    pathlib.Path(path).write_text("".join(f"{value:.9e}\n" for value in values))


def run_band_cal(table_hz, folder):
    """Run band_cal against the VCO model playing TABLE_HZ; return (band, done, error).

    TABLE_HZ holds the tank frequency of each code. The model divides it by 32
    against a 50 MHz reference, as the bench's divider does.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "band_table.txt"
    write_table(table_hz, table)
    progress(f"searching {table}")
    text = simulate([VCO, RTL, SEARCH_BENCH], folder, "band_cal_run", [f"+table={table}"])
    figures = read_figures(text, ["band", "done", "error"])
    progress(f"band {figures['band']}, done {figures['done']}, error {figures['error']}")
    return figures["band"], figures["done"], figures["error"]
