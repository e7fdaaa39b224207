"""The logic bench: the trim logic's self-checking Icarus bench around the frequency model, and its reset test."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "lo6g_trim.sv"
MODEL = ROOT / "model" / "lo6g_model.sv"
BENCH = ROOT / "benches" / "lo6g_trim_tb.sv"
RESET_BENCH = ROOT / "benches" / "lo6g_trim_reset_tb.sv"
PARAMETERS = ROOT / "tests" / "cases"

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
# The cases other than the corner search run at this corner alone.
ALL_CASES_CORNER = "typical"


class LogicError(RuntimeError):
    """A compile, a run or a summary line that the bench can't use."""


def read_summary(text, name):
    """The count on the one line 'name = N' of a run's output."""
    values = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", text)
    if not values:
        raise LogicError(f"the run printed no '{name} = N' line")
    if len(values) > 1:
        raise LogicError(f"the run printed {len(values)} '{name} = N' lines, expected one")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def _run(command, folder, log):
    try:
        result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} can't run: {error}") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        last = output.strip().splitlines()[-3:]
        raise LogicError(f"{command[0]} failed with exit status {result.returncode} (log {folder / log}): "
                         + " / ".join(last))
    return result.stdout


def measure(folder, rtl=RTL, model=MODEL, bench=BENCH, reset_bench=RESET_BENCH, parameters=PARAMETERS):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = [Path(rtl).resolve(), Path(model).resolve(), Path(bench).resolve(), Path(reset_bench).resolve()]
    corner_files = {corner: (Path(parameters) / f"model_{corner}.txt").resolve() for corner in CORNERS}
    for path in files + list(corner_files.values()):
        if not path.is_file():
            raise LogicError(f"no file {path}")
    rtl, model, bench, reset_bench = files

    _run(["iverilog", "-g2012", "-o", "bench.vvp", "-s", "lo6g_trim_tb", rtl, model, bench], folder,
         "bench_compile.log")
    failures = 0
    for corner, path in corner_files.items():
        cases = "all" if corner == ALL_CASES_CORNER else "search"
        output = _run(["vvp", "-n", "bench.vvp", f"+lo6g_parameters={path}", f"+lo6g_cases={cases}"], folder,
                      f"bench_{corner}.log")
        failures += read_summary(output, "failures")

    _run(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "lo6g_trim_reset_tb", rtl, reset_bench], folder,
         "reset_compile.log")
    unknown = read_summary(_run(["vvp", "-n", "reset.vvp"], folder, "reset.log"), "unknown_outputs")
    return {"failures": failures, "unknown_outputs": unknown}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lo6g.logic",
        description="Failed checks of the trim logic's Icarus bench around the frequency model at each corner's "
                    "parameters, and outputs still unknown after reset.")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--rtl", default=str(RTL), help="the trim logic")
    parser.add_argument("--model", default=str(MODEL), help="the frequency model")
    parser.add_argument("--bench", default=str(BENCH), help="the self-checking bench, top lo6g_trim_tb")
    parser.add_argument("--reset-bench", default=str(RESET_BENCH), help="the reset test, top lo6g_trim_reset_tb")
    parser.add_argument("--parameters", default=str(PARAMETERS),
                        help="folder of the model's parameter files, model_CORNER.txt")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.dir, arguments.rtl, arguments.model, arguments.bench, arguments.reset_bench,
                          arguments.parameters)
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
