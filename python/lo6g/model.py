"""The model bench: the frequency model fitted at one corner, checked against the transistors, and the trim search run on it."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lo6g import fit, steps
from lo6g.spice import SpiceError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
SOURCES = (ROOT / "rtl" / "lo6g_trim.sv", ROOT / "model" / "lo6g_model.sv", BENCHES / "trim_search_tb.sv")

FIT_CODES = (0, 21, 42, 63)
AGREEMENT_CODES = (4, 12, 20, 28, 35, 43, 51, 59)
CONDITION_CODE = 32
TARGET_HZ = 6.0e9


class ModelError(SpiceError):
    """A run, a search or a reading that the bench can't use."""


def second_conditions(vdd, temperature):
    """The supply and temperature of the two runs that fit kv and kt, moved towards the middle of the ranges."""
    second_vdd = 1.32 if abs(vdd - fit.VDD_REFERENCE) < 1e-6 else fit.VDD_REFERENCE
    second_temperature = 85.0 if abs(temperature - fit.TEMPERATURE_REFERENCE) < 1e-6 else fit.TEMPERATURE_REFERENCE
    return second_vdd, second_temperature


def with_conditions(header_text, vdd, temperature):
    """The corner's header at another supply or temperature."""
    text, supplies = re.subn(r"(?im)^([ \t]*\.param\b.*?\bvdd[ \t]*=[ \t]*)\{?[ \t]*[-+0-9.eE]+[ \t]*\}?",
                             rf"\g<1>{vdd:.6g}", header_text)
    text, temperatures = re.subn(r"(?im)^([ \t]*\.temp[ \t]+)[-+0-9.eE]+[ \t]*$", rf"\g<1>{temperature:.6g}", text)
    if supplies != 1 or temperatures != 1:
        raise ModelError("the header must set .param vdd and .temp once each")
    return text


# Search on the model

def read_search(text):
    """The model's frequency at every code and the search's code, error flag and length, from the testbench's output."""
    frequencies = {}
    results = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["model_hz"]:
            if len(words) != 3:
                raise ModelError(f"the search printed a garbled line: {line.strip()}")
            try:
                frequencies[int(words[1])] = float(words[2])
            except ValueError:
                raise ModelError(f"the search printed a garbled line: {line.strip()}") from None
        elif len(words) == 3 and words[1] == "=" and words[0] in ("code", "error", "cycles"):
            try:
                results[words[0]] = int(words[2])
            except ValueError:
                raise ModelError(f"the search printed a garbled line: {line.strip()}") from None
    if sorted(frequencies) != list(range(fit.CODES)):
        raise ModelError(f"the search printed the model's frequency at {len(frequencies)} codes, not at all {fit.CODES}")
    if not all(np.isfinite(value) and value > 0 for value in frequencies.values()):
        raise ModelError("the model printed a frequency that is not a positive number")
    missing = {"code", "error", "cycles"} - results.keys()
    if missing:
        raise ModelError(f"the search printed no {sorted(missing)[0]}")
    if not 0 <= results["code"] < fit.CODES or results["error"] not in (0, 1):
        raise ModelError(f"the search printed code {results['code']} and error {results['error']}")
    return np.array([frequencies[code] for code in range(fit.CODES)]), results


def search(parameters, folder, vdd, temperature, sources=SOURCES):
    """Compile the trim logic with the model in Icarus and run one search."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in sources:
        if not Path(path).is_file():
            raise ModelError(f"no file {path}")
    commands = [["iverilog", "-g2012", "-o", "search.vvp", *map(str, sources)],
                ["vvp", "-n", "search.vvp", f"+lo6g_parameters={Path(parameters).resolve()}",
                 f"+lo6g_vdd={vdd:.6g}", f"+lo6g_temperature={temperature:.6g}"]]
    output = ""
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise ModelError(f"{command[0]} is not installed") from None
        output = done.stdout + done.stderr
        (folder / f"{command[0]}.log").write_text(output)
        if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)\b|error:", output):
            raise ModelError(f"{command[0]} failed in {folder}: {output.strip().splitlines()[-1] if output.strip() else 'no output'}")
    return read_search(output)


# Bench

def measure(header, netlist, folder, tank_deck, xfmr, bank_deck=BENCHES / "steps_bank.spice",
            oscillator_deck=BENCHES / "steps_tran.spice", sources=SOURCES):
    start = steps.corner(header, netlist, folder, tank_deck, xfmr, bank_deck, oscillator_deck)
    header_text, vdd, temperature, folder = start.header_text, start.vdd, start.temperature, start.folder
    second_vdd, second_temperature = second_conditions(vdd, temperature)

    def oscillator(name, code, text=header_text):
        return start.clock(name, steps.oscillator, text, netlist, folder / name, code, oscillator_deck)

    # fit runs: the corner's own conditions, then a second supply and a second temperature
    runs = [fit.Run(code, oscillator(f"fit_{code:02d}", code).frequency, vdd, temperature) for code in FIT_CODES]
    runs.append(fit.Run(CONDITION_CODE, oscillator(f"fit_{CONDITION_CODE:02d}_vdd", CONDITION_CODE,
                                                    with_conditions(header_text, second_vdd, temperature)).frequency,
                        second_vdd, temperature))
    runs.append(fit.Run(CONDITION_CODE, oscillator(f"fit_{CONDITION_CODE:02d}_temperature", CONDITION_CODE,
                                                    with_conditions(header_text, vdd, second_temperature)).frequency,
                        vdd, second_temperature))
    fit.write_runs(runs, folder / "runs.txt")

    result = steps.fit_seen(start.windings, start.bank, start.itail, runs, vdd, temperature)
    result.model.conditions = (vdd, temperature)
    parameters = folder / "model.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    result.model.write(parameters, f"lo6g_model parameters at {corner}, written by python -m lo6g.model")

    # search on the model, in Icarus, at the corner's own conditions
    model_hz, found = search(parameters, folder / "search", vdd, temperature, sources)
    if found["error"]:
        raise ModelError(f"the search ended with error set at code {found['code']}")

    # transistors at the agreement codes and at the code found
    transistors = {code: oscillator(f"agreement_{code:02d}", code).frequency for code in AGREEMENT_CODES}
    errors = {code: model_hz[code] - frequency for code, frequency in transistors.items()}
    (folder / "agreement.txt").write_text("".join(f"{code} {transistors[code]:.9e} {model_hz[code]:.9e}\n"
                                                  for code in AGREEMENT_CODES))
    trimmed = transistors.get(found["code"])
    if trimmed is None:
        trimmed = oscillator(f"trimmed_{found['code']:02d}", found["code"]).frequency
    worst = max(errors, key=lambda code: abs(errors[code]))

    return {
        "error_mhz": abs(errors[worst]) / 1e6,
        "error_code": worst,
        "trim_error_mhz": abs(trimmed - TARGET_HZ) / 1e6,
        "trim_code": found["code"],
        "trim_f_ghz": trimmed / 1e9,
        "search_cycles": found["cycles"],
        "fit_residual_mhz": result.residual_max / 1e6,
        "cp_ff": result.model.cp * 1e15,
        "cs0_ff": result.model.cs0 * 1e15,
        "ki_ff_per_ma": result.model.ki * 1e12,
        "kv_ff_per_v": result.model.kv * 1e15,
        "kt_ff_per_k": result.model.kt * 1e15,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lo6g.model",
        description="Fit the frequency model at one corner, compare it with transistor runs at eight other codes, "
                    "and run the trim search on it in Icarus and the transistors at the code found.")
    parser.add_argument("--header", required=True, help="models, .temp and .param vdd of the corner")
    parser.add_argument("--netlist", required=True, help="leaf cells")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--tank-deck", default=str(BENCHES / "tank.spice"), help="the tank circuit, for Lp, Ls and km")
    parser.add_argument("--xfmr", default="spice/lo_xfmr.spice", help="the transformer model")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.header, arguments.netlist, arguments.dir, arguments.tank_deck, arguments.xfmr)
    except (SpiceError, fit.FitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
