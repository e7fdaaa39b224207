"""Two-port impedance extraction of a winding pair or a tank from an ngspice AC sweep."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lo6g.spice import GROUND, SpiceError, quoted, run, top_nodes

# Each port node reaches ground through this, because a transformer model usually comes with
# floating windings, which ngspice can't solve at DC. It is far above any winding's impedance.
REFERENCE_OHM = 1e9

START_HZ = 0.5e9
STOP_HZ = 30e9
POINTS = 2951


class ExtractionError(SpiceError):
    """A sweep that can't be read, or a port that doesn't behave as asked."""


@dataclass(frozen=True)
class Port:
    positive: str
    negative: str

    def voltage(self):
        terms = [f"v({node})" for node in (self.positive, self.negative) if node.lower() not in GROUND]
        if not terms:
            raise ExtractionError(f"port {self} has both nodes on ground")
        if self.negative.lower() in GROUND:
            return terms[0]
        if self.positive.lower() in GROUND:
            return f"-{terms[0]}"
        return f"{terms[0]}-{terms[1]}"

    def __str__(self):
        return f"{self.positive}-{self.negative}"


def check_ports(nodes, ports):
    """Every port node must be a node that the netlist connects, and no node may serve twice."""
    names = [node.lower() for port in ports for node in (port.positive, port.negative)]
    missing = [node for node in names if node not in nodes]
    if missing:
        raise ExtractionError(f"port node {missing[0]} is not connected at the top level of the netlist")
    used = [node for node in names if node not in GROUND]
    if len(set(used)) != len(used):
        raise ExtractionError(f"ports {', '.join(map(str, ports))} share a node")


def references(*ports):
    """A DC path to ground from every port node that is not ground already."""
    nodes = [node for port in ports for node in (port.positive, port.negative) if node.lower() not in GROUND]
    return [f"r_reference_{index} {node} 0 {REFERENCE_OHM:g}" for index, node in enumerate(nodes, start=1)]


def deck(body, port1, port2, start, stop, points, files):
    """The deck that drives each port in turn with 1 A and writes both port voltages."""
    sweep = f"ac lin {points} {start:.9g} {stop:.9g}"
    lines = [
        "* two-port impedance sweep",
        body.rstrip(),
        f"i_port1 {port1.negative} {port1.positive} dc 0 ac 1",
        f"i_port2 {port2.negative} {port2.positive} dc 0 ac 0",
        *references(port1, port2),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, name in enumerate(files):
        if index:
            lines += ["alter i_port1 acmag=0", "alter i_port2 acmag=1"]
        lines += [sweep, f"let port1 = {port1.voltage()}", f"let port2 = {port2.voltage()}", f"wrdata {name} port1 port2"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _read_table(path, points):
    """One wrdata file: frequency, then the real and imaginary part of each port voltage."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no sweep file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ExtractionError(f"{path} is empty")
    if lines[0] != ["frequency", "port1", "port1", "port2", "port2"]:
        raise ExtractionError(f"{path} has the header {' '.join(lines[0])}, not the columns frequency, port1, port2")
    rows = lines[1:]
    if len(rows) != points:
        raise ExtractionError(f"{path} holds {len(rows)} points, expected {points}")
    for number, row in enumerate(rows, start=2):
        if len(row) != 5:
            raise ExtractionError(f"{path} line {number} has {len(row)} columns, expected 5")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise ExtractionError(f"{path} holds a word that is not a number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise ExtractionError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise ExtractionError(f"{path} has frequencies that are not positive and increasing")
    return table


@dataclass
class Sweep:
    frequency: np.ndarray
    z: np.ndarray

    @classmethod
    def read(cls, drive1, drive2, points):
        first, second = _read_table(drive1, points), _read_table(drive2, points)
        if not np.allclose(first[:, 0], second[:, 0], rtol=1e-9, atol=0):
            raise ExtractionError(f"{drive1} and {drive2} were taken at different frequencies")
        z = np.empty((points, 2, 2), dtype=complex)
        z[:, 0, 0] = first[:, 1] + 1j * first[:, 2]
        z[:, 1, 0] = first[:, 3] + 1j * first[:, 4]
        z[:, 0, 1] = second[:, 1] + 1j * second[:, 2]
        z[:, 1, 1] = second[:, 3] + 1j * second[:, 4]
        return cls(first[:, 0], z)

    def at(self, frequency):
        """Z at one frequency, by cubic interpolation of the four nearest points."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ExtractionError(f"{frequency:.6g} Hz lies outside the sweep "
                                  f"({self.frequency[0]:.6g} to {self.frequency[-1]:.6g} Hz)")
        index = int(np.searchsorted(self.frequency, frequency))
        first = min(max(index - 2, 0), len(self.frequency) - 4)
        near = range(first, first + 4)
        z = np.zeros((2, 2), dtype=complex)
        for i in near:
            weight = np.prod([(frequency - self.frequency[j]) / (self.frequency[i] - self.frequency[j]) for j in near if j != i])
            z += weight * self.z[i]
        return z

    def winding(self, frequency, index):
        """L = Im{Zii}/w and Q = Im{Zii}/Re{Zii} of port index (0 or 1), signs kept."""
        z = self.at(frequency)[index, index]
        if z.real == 0:
            raise ExtractionError(f"port {index + 1} shows no loss at {frequency:.6g} Hz, so its Q is undefined")
        return z.imag / (2 * math.pi * frequency), z.imag / z.real

    def coupling(self, frequency):
        """km = Im{Z21}/sqrt(Im{Z11} Im{Z22})."""
        z = self.at(frequency)
        product = z[0, 0].imag * z[1, 1].imag
        if product <= 0:
            raise ExtractionError(f"the ports are not both inductive at {frequency:.6g} Hz, so km is undefined")
        return z[1, 0].imag / math.sqrt(product)

    def figures(self, frequency):
        """L and Q of each port and the coupling, at one frequency."""
        found = {}
        for index in (0, 1):
            found[f"l{index + 1}"], found[f"q{index + 1}"] = self.winding(frequency, index)
        found["km"] = self.coupling(frequency)
        return found

    def peaks(self, count=2):
        """The count largest local peaks of |Z11|, as (frequency, magnitude) in rising frequency."""
        magnitude = np.abs(self.z[:, 0, 0])
        found = []
        for i in range(1, len(magnitude) - 1):
            if magnitude[i] > magnitude[i - 1] and magnitude[i] >= magnitude[i + 1]:
                found.append(_vertex(self.frequency[i - 1:i + 2], magnitude[i - 1:i + 2]))
        if len(found) < count:
            raise ExtractionError(f"|Z11| has {len(found)} local peak(s) in the sweep, expected {count}")
        return sorted(sorted(found, key=lambda peak: -peak[1])[:count])


def _vertex(frequency, magnitude):
    """The top of the parabola through three points around a peak."""
    centre = frequency[1]
    a, b, c = np.polyfit(frequency - centre, magnitude, 2)
    if a >= 0:
        return float(centre), float(magnitude[1])
    offset = -b / (2 * a)
    return float(centre + offset), float(c - b * b / (4 * a))


def run_sweep(body, port1, port2, folder, name="sweep", start=START_HZ, stop=STOP_HZ, points=POINTS):
    """Drive each port of a circuit body in turn and return its Z matrix over frequency."""
    if points < 4:
        raise ExtractionError(f"a sweep needs at least 4 points, not {points}")
    files = (f"{name}_drive1.dat", f"{name}_drive2.dat")
    run(deck(body, port1, port2, start, stop, points, files), folder, name, outputs=files)
    return Sweep.read(Path(folder) / files[0], Path(folder) / files[1], points)


def sweep_netlist(netlist, port1, port2, folder, temperature=None, **options):
    """Run the two-port sweep on a netlist file whose top level holds the circuit."""
    netlist = Path(netlist).resolve()
    check_ports(top_nodes(netlist), (port1, port2))
    body = f".include {quoted(netlist)}"
    if temperature is not None:
        body += f"\n.temp {temperature:g}"
    return run_sweep(body, port1, port2, folder, **options)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lo6g.extract",
                                     description="L, Q and coupling of a two-port netlist from an ngspice AC sweep.",
                                     epilog=f"Every port node gets a {REFERENCE_OHM / 1e9:g} Gohm resistor to ground, so "
                                            "that windings with no DC path of their own can be solved. It is far above "
                                            "any winding's impedance and moves none of the figures.")
    parser.add_argument("netlist", help="netlist file, included as it stands (no title line is taken from it)")
    parser.add_argument("--port1", nargs=2, required=True, metavar=("POSITIVE", "NEGATIVE"))
    parser.add_argument("--port2", nargs=2, required=True, metavar=("POSITIVE", "NEGATIVE"))
    parser.add_argument("--freq", type=float, help="frequency of L, Q and km in Hz")
    parser.add_argument("--temp", type=float, help="temperature in C (ngspice's default otherwise)")
    parser.add_argument("--peaks", type=int, default=0, help="also report this many peaks of |Z11|")
    parser.add_argument("--start", type=float, default=START_HZ)
    parser.add_argument("--stop", type=float, default=STOP_HZ)
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--dir", default="build/extract", help="run folder")
    arguments = parser.parse_args(argv)
    if arguments.freq is None and not arguments.peaks:
        parser.error("give --freq, --peaks or both")

    try:
        sweep = sweep_netlist(arguments.netlist, Port(*arguments.port1), Port(*arguments.port2), arguments.dir,
                              arguments.temp, start=arguments.start, stop=arguments.stop, points=arguments.points)
        figures = sweep.figures(arguments.freq) if arguments.freq is not None else {}
        peaks = sweep.peaks(arguments.peaks) if arguments.peaks else []
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = []
    if figures:
        lines += [f"l1_nh = {figures['l1'] * 1e9:.6g}", f"q1 = {figures['q1']:.6g}",
                  f"l2_nh = {figures['l2'] * 1e9:.6g}", f"q2 = {figures['q2']:.6g}", f"km = {figures['km']:.6g}"]
    for number, (frequency, magnitude) in enumerate(peaks, start=1):
        lines += [f"f{number}_ghz = {frequency / 1e9:.6g}", f"z{number}_ohm = {magnitude:.6g}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
