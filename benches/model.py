#!/usr/bin/env python3
"""Model bench."""
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

# Put the project root on the path because signoff runs this file by its path.
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import corner  # noqa: E402
from clockmeas.waveform import MeasurementError, worst  # noqa: E402
from model import clock_model, measurements  # noqa: E402
from model.clock_model import CODES, ModelError, Parameters  # noqa: E402

BENCH = "model"
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
TARGET_TANK_HZ = clock_model.TARGET_DOUBLED_HZ / 2

# transistor reference
MEASURED_CODES = (0, 5, 7, 15)
# Code 0 is measured from 58 to 62 ns, after the precharge, which ends up to
# 55 ns (ss_hot, enable at 1 ns).
SETTLE_NS = 62
HOLD_NS = 10
HOLD_WINDOW = 4e-9

# nonlinear load runs
LOAD_STOP_NS = 12
LOAD_WINDOW = 3e-9
LOAD_TOLERANCE = 0.003

# doubler pair
PAIR_DEVICE = "sky130_fd_pr__nfet_01v8"
PAIR_GATES = ("gp", "gn")
SIGMAS = 3

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
                     r"|singular matrix|no simulations run|never reached",
                     re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def progress(text):
    # Signoff reads name = value from both streams, so progress carries no equals sign.
    print(f"{BENCH}: {text.replace('=', ':')}", file=sys.stderr, flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


@dataclasses.dataclass
class Setting:
    corner: str
    vdd: float
    temperature_c: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    models: pathlib.Path


def read_setting():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
             "SIGNOFF_DIR", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    setting = Setting(
        corner=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temperature_c=float(os.environ["SIGNOFF_TEMP"]),
        header=pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        netlist=pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        folder=pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(),
        models=pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
        / "continuous")
    for path in (setting.header, setting.netlist, setting.folder, setting.models):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    return setting


# Decks

def render(template, folder, name, values):
    text = (BENCHES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise BenchError(f"{template}: no value for {', '.join(left)}")
    path = folder / name
    path.write_text(text)
    return path


def run_spice(deck, outputs=()):
    folder = deck.parent
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    progress(f"ngspice {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise BenchError(f"{deck.name}: {failure.group(0).strip()!r}, see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck.name}: wrote no {output}, see {log}")
    return text


def open_top(folder):
    """The top level without its tank coil, and a fixture that uses it."""
    lines = (CELLS / "clock_source.spice").read_text().splitlines()
    coils = [line for line in lines if line.split() and line.split()[-1].lower() == "tank_coil"
             and line.lstrip().lower().startswith("x")]
    if len(coils) != 1:
        raise BenchError(f"clock_source.spice: {len(coils)} tank coil instances, expected 1")
    top = folder / "model_top_open.spice"
    top.write_text("\n".join(line for line in lines if line not in coils) + "\n")

    # replace the fixture's includes by the open top and the coils
    fixture = (BENCHES / "fixture.spice").read_text()
    replacements = {".include ../cells/clock_source.spice": f".include {top}",
                    ".include ../cells/coils.spice": f".include {CELLS / 'coils.spice'}"}
    for old, new in replacements.items():
        if fixture.count(old) != 1:
            raise BenchError(f"fixture.spice: expected one line {old!r}")
        fixture = fixture.replace(old, new)
    path = folder / "model_fixture.spice"
    path.write_text(fixture)
    return top, path


# Runs

def transistor_run(setting):
    # Code k of the list holds until SETTLE_NS + k HOLD_NS, as the deck steps the pins.
    holds = [(code, (SETTLE_NS + HOLD_NS * index) * 1e-9)
             for index, code in enumerate(MEASURED_CODES)]
    deck = render("model_transistors.sp", setting.folder, "model_transistors.sp", {
        "header": setting.header, "netlist": setting.netlist, "root": ROOT,
        "settle_ns": SETTLE_NS, "hold_ns": HOLD_NS,
        "stop_ns": SETTLE_NS + HOLD_NS * (len(MEASURED_CODES) - 1)})
    run_spice(deck, ["model_transistors.txt"])
    measured = measurements.read_transistor_run(setting.folder / "model_transistors.txt",
                                                holds, HOLD_WINDOW)
    for hold in measured:
        progress(f"transistors, code {hold.code}: {hold.frequency_hz / 1e9:.5f} GHz, "
                 f"{hold.amplitude_v:.4f} V fundamental ({hold.peak_v:.4f} V peak), "
                 f"common mode {hold.common_mode_v:.4f} V, tail {hold.tail_v:.4f} V, "
                 f"envelope drift {100 * hold.envelope_drift:+.3f}%, "
                 f"frequency drift {100 * hold.frequency_drift:+.4f}%")
    return measured


def drift_figures(holds):
    """Drift across each hold's window, as magnitudes in percent.

    The first hold follows the precharge and later holds follow a code step,
    so their frequency drifts are printed apart, each for its own row.
    """
    figure("hold_envelope_drift_pct", 100 * max(abs(hold.envelope_drift) for hold in holds))
    figure("first_hold_frequency_drift_pct", 100 * abs(holds[0].frequency_drift))
    figure("step_hold_frequency_drift_pct",
           100 * max(abs(hold.frequency_drift) for hold in holds[1:]))


def load_decks(setting, fixture, holds):
    """One deck per drive amplitude and tuning voltage, with its output."""
    vtunes = [0.0, setting.vdd / 2, setting.vdd]
    decks = []
    for hold in holds:
        for index, vtune in enumerate(vtunes):
            name = f"model_loads_code{hold.code}_vtune{index}"
            deck = render("model_loads.sp", setting.folder, f"{name}.sp", {
                "header": setting.header, "netlist": setting.netlist, "fixture": fixture,
                "vtune": f"{vtune:.6g}", "drive": "\n".join(measurements.drive_lines(hold)),
                "stop_ns": LOAD_STOP_NS, "output": f"{name}.txt"})
            decks.append((hold, vtune, deck, f"{name}.txt"))
    return vtunes, decks


def read_loads(setting, vtunes, decks):
    """Effective capacitance of the nonlinear loads, one row per drive amplitude."""
    rows = []
    for start in range(0, len(decks), len(vtunes)):
        row = []
        for hold, vtune, _, output in decks[start:start + len(vtunes)]:
            capacitance = measurements.read_load_run(
                setting.folder / output, hold.frequency_hz, LOAD_STOP_NS * 1e-9,
                LOAD_WINDOW, LOAD_TOLERANCE)
            progress(f"loads at the amplitude of code {hold.code}, vtune {vtune:.3g} V: "
                     f"{capacitance * 1e12:.5f} pF")
            row.append(capacitance)
        rows.append(row)
    return rows


def bank_lines(vdd, common_modes, frequencies):
    """Control lines for the bank at each code, and at code 0 under the same bias."""
    lines = []
    for code in range(CODES):
        cases = [("bank_code", code)] + ([("bank_zero", 0)] if code else [])
        for tag, setting_code in cases:
            for bit in range(4):
                level = f"{vdd:.6g}" if setting_code >> bit & 1 else "0"
                lines.append(f"alter vbank{bit} dc = {level}")
            lines += [f"alter vbank_p dc = {common_modes[code]:.6g}",
                      f"alter vbank_n dc = {common_modes[code]:.6g}",
                      f"ac lin 1 {frequencies[code]:.9g} {frequencies[code]:.9g}",
                      "let bank_c = imag((vbank_n#branch - vbank_p#branch) / 2) "
                      "/ (2 * pi * real(frequency))",
                      f"echo \"{tag} {code} $&bank_c\""]
            if tag == "bank_code" and code == 0:
                lines.append("echo \"bank_zero 0 $&bank_c\"")
    return lines


def linear_deck(setting, top, holds, noise_hold):
    codes = [hold.code for hold in holds]
    common_modes = measurements.over_codes(codes, [hold.common_mode_v for hold in holds], CODES)
    frequencies = measurements.codes_by_capacitance(
        codes, [hold.frequency_hz for hold in holds], CODES)
    lines = bank_lines(setting.vdd, common_modes, frequencies)
    return render("model_linear.sp", setting.folder, "model_linear.sp", {
        "header": setting.header, "netlist": setting.netlist, "root": ROOT, "top": top,
        "noise_cm": f"{noise_hold.common_mode_v:.6g}", "noise_tail": f"{noise_hold.tail_v:.6g}",
        "doubler_cm": f"{noise_hold.common_mode_v:.6g}",
        "dbl_f0": f"{noise_hold.frequency_hz:.9g}", "dbl_f2": f"{2 * noise_hold.frequency_hz:.9g}",
        "bank_runs": "\n".join(lines)})


def read_linear(setting, text):
    with_code = measurements.read_echoes(text, "bank_code", CODES)
    at_zero = measurements.read_echoes(text, "bank_zero", CODES)
    bank = [value - zero for value, zero in zip(with_code, at_zero)]
    impedance = measurements.read_echoes(text, "dbl_z", 2)
    noise = measurements.read_columns(setting.folder / "model_noise.txt",
                                      ["frequency", "onoise_spectrum"])
    return bank, impedance, noise


def run_together(runs):
    """Run (deck, outputs) pairs at once, one single-threaded ngspice each.

    They depend only on the transistor run, so the bench's time after it is
    that of the longest of them. Every run is waited for, and the first
    failure is raised.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(run_spice, deck, outputs) for deck, outputs in runs]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


# Figures

def extracted_cells(netlist):
    return re.findall(r"^\*\s*(\w+), extracted", netlist.read_text(), re.MULTILINE)


def pair_geometry(netlist):
    """Width and length of the doubler pair, from the simulated netlist."""
    text = netlist.read_text()
    match = re.search(r"^\.subckt\s+doubler_core\s.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{netlist.name}: no doubler_core")
    found = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] != PAIR_DEVICE:
            continue
        if fields[2] in PAIR_GATES:
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            found.setdefault(fields[2], []).append(
                (measurements.spice_number(values["w"]), measurements.spice_number(values["l"])))
    if sorted(found) != sorted(PAIR_GATES) or any(len(devices) != 1 for devices in found.values()):
        raise BenchError(f"{netlist.name}: expected one pair device on each of "
                         f"{', '.join(PAIR_GATES)}, found {found}")
    if found[PAIR_GATES[0]] != found[PAIR_GATES[1]]:
        raise BenchError(f"{netlist.name}: the pair devices differ, {found}")
    return found[PAIR_GATES[0]][0]


def frequency_figures(parameters, holds):
    model_hz = [clock_model.frequency_hz(parameters, hold.code, parameters.vdd / 2) for hold in holds]
    errors = measurements.frequency_errors_pct(model_hz, [hold.frequency_hz for hold in holds])
    for hold, model, error in zip(holds, model_hz, errors):
        progress(f"code {hold.code}: model {model / 1e9:.5f} GHz, transistors "
                 f"{hold.frequency_hz / 1e9:.5f} GHz, {error:.3f}%")
        figure(f"freq_error_code{hold.code}_pct", error)
    figure("freq_error_pct", worst(errors, "max"))


def calibration_figures(parameters, folder):
    # Import band_cal's runner here, so that the bench's other parts load without Icarus.
    from model.calibration import run_band_cal

    table = clock_model.band_table(parameters, parameters.vdd / 2)
    band, done, error = run_band_cal(table, folder / "calibration")
    if done != 1 or error != 0:
        raise BenchError(f"band_cal ended with done {done}, error {error}")
    figure("cal_band", band)
    figure("cal_error_steps", clock_model.calibration_error_steps(table, band, TARGET_TANK_HZ))


def noise_figures(setting, parameters, noise_hold, noise):
    frequency = clock_model.frequency_hz(parameters, noise_hold.code, parameters.vdd / 2)
    density = noise["onoise_spectrum"] ** 2
    resistance = clock_model.parallel_resistance_ohm(
        parameters.inductance_h, parameters.coil_resistance_ohm, frequency)
    q = clock_model.tank_q(parameters.inductance_h, parameters.coil_resistance_ohm, frequency)
    power = clock_model.tank_power_w(noise_hold.amplitude_v, resistance)
    factor = clock_model.noise_factor(density[-1], resistance, setting.temperature_c)
    flicker = clock_model.flicker_corner_hz(noise["frequency"], density)
    tank = clock_model.leeson_dbc_hz(1e6, frequency, q, power, factor, flicker,
                                     setting.temperature_c)
    progress(f"noise at code {noise_hold.code}: {density[-1]:.4g} A2/Hz at "
             f"{noise['frequency'][-1]:.3g} Hz, Rp {resistance:.1f} ohm")
    figure("pn_code", noise_hold.code)
    figure("tank_q", q)
    figure("tank_power_mw", 1e3 * power)
    figure("noise_factor", factor)
    figure("flicker_corner_mhz", flicker / 1e6)
    figure("pn_1mhz_dbc", clock_model.doubled_dbc_hz(tank))


def doubler_figures(setting, noise_hold, impedance):
    width, length = pair_geometry(setting.netlist)
    sigma = measurements.threshold_sigma_v(setting.models, PAIR_DEVICE, width, length)
    mismatch = SIGMAS * math.sqrt(2) * sigma
    selectivity = impedance[1] / impedance[0]
    rejection = clock_model.doubler_rejection_db(noise_hold.gate_amplitude_v, mismatch,
                                                 selectivity)
    progress(f"doubler pair {width:g} x {length:g} um: threshold sigma {1e3 * sigma:.3f} mV a "
             f"device, gate drive {noise_hold.gate_amplitude_v:.4f} V, "
             f"load selectivity {20 * math.log10(selectivity):.2f} dB")
    figure("doubler_dvt_3sigma_mv", 1e3 * mismatch)
    figure("doubler_selectivity_db", 20 * math.log10(selectivity))
    figure("doubler_rejection_db", rejection)


def main():
    setting = read_setting()
    folder = setting.folder
    # Write the start-up file that the sign-off's own decks use. Without
    # ng_nomodcheck the slow corners stop on a model parameter check.
    (folder / ".spiceinit").write_text(corner.SPICEINIT)
    progress(f"corner {setting.corner}, {setting.vdd:g} V, {setting.temperature_c:g} C, in {folder}")

    # read the coil
    inductance, resistance = measurements.read_coil(CELLS / "coils.spice")
    progress(f"tank coil {inductance * 1e9:.4g} nH, {resistance:.4g} ohm")

    # run the transistors, then the blocks at their running state
    holds = transistor_run(setting)
    top, fixture = open_top(folder)
    ends = [holds[0], holds[-1]]
    vtunes, decks = load_decks(setting, fixture, ends)
    noise_hold = min(holds, key=lambda hold: abs(hold.frequency_hz - TARGET_TANK_HZ))
    linear = linear_deck(setting, top, holds, noise_hold)
    texts = run_together([(deck, [output]) for _, _, deck, output in decks]
                         + [(linear, ["model_noise.txt"])])
    loads = read_loads(setting, vtunes, decks)
    bank, impedance, noise = read_linear(setting, texts[-1])

    # fit the model
    cells = extracted_cells(setting.netlist)
    view = "extracted core" if {"vco_core", "cap_bank", "doubler_core"} <= set(cells) \
        else "schematic core"
    parameters = Parameters(
        corner=setting.corner,
        source=f"model bench at {setting.corner}, {view}",
        vdd=setting.vdd,
        temperature_c=setting.temperature_c,
        inductance_h=inductance,
        coil_resistance_ohm=resistance,
        vtune_v=vtunes,
        amplitude_v=[hold.amplitude_v for hold in ends],
        load_capacitance_f=loads,
        code_amplitude_v=measurements.over_codes(
            [hold.code for hold in holds], [hold.amplitude_v for hold in holds], CODES),
        bank_capacitance_f=bank).check()
    clock_model.save_parameters(parameters, folder / "parameters.json")
    (folder / "transistors.json").write_text(json.dumps(
        [{"code": hold.code, "frequency_hz": hold.frequency_hz, "amplitude_v": hold.amplitude_v,
          "common_mode_v": hold.common_mode_v} for hold in holds], indent=1) + "\n")

    # print the figures
    drift_figures(holds)
    frequency_figures(parameters, holds)
    figure("overlap_min_pct", clock_model.overlap_percent(parameters))
    calibration_figures(parameters, folder)
    noise_figures(setting, parameters, noise_hold, noise)
    doubler_figures(setting, noise_hold, impedance)
    for code in (0, CODES - 1):
        for label, vtune in (("vt0", 0.0), ("vtvdd", setting.vdd)):
            figure(f"model_f2x_code{code}_{label}_ghz",
                   2 * clock_model.frequency_hz(parameters, code, vtune) / 1e9)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice and Icarus used {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, ModelError, ImportError, OSError, ValueError,
            RuntimeError) as error:
        progress(f"failed: {error}")
        sys.exit(1)
