# ngspice runs of the block decks

import re
import subprocess
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|.*\baborted\b|.*\bno such vector\b|.*\bsimulation interrupted\b)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def read_figures(text, names):
    """Return the figures printed as 'name = number', failing on any that is absent or not a number."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match.group(1)] = match.group(2)

    figures = {}
    for name in names:
        if name not in printed:
            raise SimulationError(f"no line '{name} = number' was printed")
        try:
            value = float(printed[name])
        except ValueError:
            raise SimulationError(f"{name} is not a number: {printed[name]!r}") from None
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite: {printed[name]!r}")
        figures[name] = value
    return figures


def read_table(path, vectors):
    """Return the scale and one array per vector of a wrdata file, which repeats the scale before each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    if not path.read_text().strip():
        raise SimulationError(f"{path.name} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} cannot be read: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        raise SimulationError(f"{path.name} has {data.shape[0]} rows of {data.shape[1]} columns, "
                              f"not rows of {2 * vectors}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    scale = data[:, 0]
    for index in range(1, vectors):
        if not np.allclose(data[:, 2 * index], scale):
            raise SimulationError(f"{path.name} has columns on different scales")
    if np.any(np.diff(scale) <= 0):
        raise SimulationError(f"{path.name} has a scale that does not rise")
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]


def check_log(text, deck):
    """Fail on a line where ngspice reports an error or an aborted analysis."""
    for line in text.splitlines():
        if FAILURE.match(line):
            raise SimulationError(f"{deck}: {line.strip()}")


class Runner:
    """Runs block decks in one folder, each with the header, the cells and a set of levels."""

    def __init__(self, folder, header, netlist, root):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.root = Path(root)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "fixture.inc").write_text((self.root / "benches" / "fixture.inc").read_text())

    def setup(self, run, levels, header=None):
        lines = [f".include {header or self.header}",
                 f".include {self.netlist}",
                 f".include {self.root / 'cells' / 'rx_channel.spice'}"]
        lines += [f".param {name}={value:.9g}" for name, value in levels.items()]
        path = self.folder / f"{run}.inc"
        path.write_text("\n".join(lines) + "\n")
        return path.name

    def deck_text(self, deck):
        path = DECKS / f"{deck}.sp"
        if not path.is_file():
            raise SimulationError(f"deck {path} does not exist")
        return path.read_text()

    def run_text(self, run, text, names, levels=None, header=None):
        """Simulate one deck's text under the name run and return the figures asked for."""
        # clear what an earlier run left, so that a table is never read from the wrong run
        for table in self.folder.glob("*.txt"):
            table.unlink()
        setup = self.setup(run, levels or {}, header)
        text = text.replace(".include setup.inc", f".include {setup}", 1)
        deck = self.folder / f"{run}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{run}.log").write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"{run}: ngspice exited with {result.returncode}")
        check_log(log, run)
        return read_figures(log, names)

    def run(self, run, deck, names, levels=None, header=None):
        return self.run_text(run, self.deck_text(deck), names, levels, header)

    def table(self, name, vectors):
        return read_table(self.folder / name, vectors)
