"""Running ngspice in batch mode and reading what a netlist connects."""

import os
import re
import subprocess
from pathlib import Path


class SpiceError(Exception):
    """A simulation that failed, or a netlist or result that can't be used."""


# ngspice exits 0 after many of these, so the log is the only witness.
FAILURE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error"
    r"|Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter"
    r"|Unable to open|can't find model|unknown subckt|singular matrix|source stepping failed"
    r"|^\s*Too (few|many) parameters|IC on non-existent node",
    re.IGNORECASE,
)

# KLU has no absolute pivot tolerance, so in an operating point it can find a node singular
# (a compact model's internal node, or a bias node whose devices start off) and then converge by
# gmin or source stepping. A singular matrix passes only where such stepping completed; one in an
# analysis that does not step, such as AC, fails, and so does a failed source stepping.
OPERATING_POINT_PIVOT = re.compile(r"Warning: singular matrix:\s+check node \S+\s*$")
STEPPING_DONE = re.compile(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed", re.MULTILINE)

GROUND = {"0", "gnd"}

ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
                 "e": 4, "g": 4, "s": 4, "t": 4, "o": 4, "m": 4, "j": 3, "z": 3, "u": 3, "q": 3}


def spiceinit(folder):
    """Give the run folder a one-thread start-up file unless the caller brings one."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    path = Path(folder) / ".spiceinit"
    if path.exists():
        return
    lines = ["set num_threads=1"]
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines += [f"osdi '{name}'" for name in sorted(osdi.glob("*.osdi"))]
    path.write_text("\n".join(lines) + "\n")


def failure_lines(log):
    """The lines of an ngspice log that show a failed run."""
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if STEPPING_DONE.search(log) and "source stepping failed" not in log.lower():
        failures = [line for line in failures if not OPERATING_POINT_PIVOT.search(line)]
    return failures


def run(deck, folder, name="deck", outputs=()):
    """Run a deck as NAME.spice in folder. Returns the log; raises SpiceError on any sign of failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    environment = dict(os.environ)
    environment.setdefault("PDK", "ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    failures = failure_lines(log)
    if failures:
        raise SpiceError(f"ngspice failed on {deck_path}: {failures[0]}")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with code {done.returncode} on {deck_path}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SpiceError(f"ngspice wrote no {output} in {folder}")
    return log


INCLUDE = re.compile(r"(?i)^(\.(?:include|inc|lib))(\s+)(?:(['\"])(.+?)\3|(\S+))(.*)$")


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case but for file names."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s|^;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [_lower(line) for line in lines]


def _lower(line):
    # File names keep their case, because only SPICE itself is case-blind.
    found = INCLUDE.match(line)
    if not found:
        return line.lower()
    quote = found[3] or ""
    target = found[4] if found[3] else found[5]
    return f"{found[1].lower()}{found[2]}{quote}{target}{quote}{found[6].lower()}"


def include_target(line):
    """The file that an .include or .lib line names, without its quotes."""
    found = INCLUDE.match(line.strip())
    if not found:
        raise SpiceError(f"no file name in {line.strip()}")
    return found[4] if found[3] else found[5]


def quoted(path):
    """A path as an ngspice .include takes it, spaces and all."""
    text = str(path)
    if '"' in text:
        raise SpiceError(f"ngspice can't include a path holding a double quote: {text}")
    return f'"{text}"'


def top_nodes(path, seen=None):
    """The nodes that the top level of a netlist file connects, following its includes."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    if not path.is_file():
        raise SpiceError(f"no netlist file {path}")

    nodes, depth, control = set(), 0, False
    for line in logical_lines(path.read_text()):
        words = line.split()
        card = words[0]
        if card in (".control", ".endc"):
            control = card == ".control"
        elif control:
            continue
        elif card == ".subckt":
            depth += 1
        elif card == ".ends":
            depth -= 1
        elif depth:
            continue
        elif card in (".include", ".inc") and len(words) > 1:
            nodes |= top_nodes(path.parent / include_target(line), seen)
        elif card == ".global":
            nodes |= set(words[1:])
        elif card.startswith("."):
            continue
        else:
            terms = [word for word in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line))[1:] if "=" not in word]
            kind = card[0]
            if kind == "x":
                nodes |= set(terms[:-1])
            elif kind in ELEMENT_NODES:
                nodes |= set(terms[:ELEMENT_NODES[kind]])
    return nodes | GROUND


def subckt_ports(path, name):
    """The port names of one .subckt in a file, in order."""
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            return [word for word in words[2:] if "=" not in word and word != "params:"]
    raise SpiceError(f"{path} defines no subcircuit {name}")


def absolute_includes(text, folder):
    """Rewrite relative .include and .lib paths so that the text can run from another folder."""

    def fix(match):
        target = match[4] if match[3] else match[5]
        if target.startswith(("/", "$")) or match[1].lower() == ".lib" and not match[6].strip():
            return match[0]
        return f"{match[1]}{match[2]}{quoted((Path(folder) / target).resolve())}{match[6]}"

    return "\n".join(_rewrite(line, fix) for line in text.split("\n"))


def _rewrite(line, fix):
    indent = line[:len(line) - len(line.lstrip())]
    found = INCLUDE.match(line.strip())
    return indent + fix(found) if found else line
