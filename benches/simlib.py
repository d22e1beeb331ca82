"""ngspice runs for the benches"""
import os
import resource
import re
import subprocess
import threading
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mergedevices  # noqa: E402

PARAMS = ("vdd", "temp", "rspread", "cspread", "cwire", "wire", "vt_sigma", "mismatch_runs")
MERGED = "cells_merged.spice"


class SimulationError(RuntimeError):
    pass


class Corner:
    """Corner of the current run, as signoff (or tools/devcorner.py env.sh) sets it

    With merged set, the decks include the cells with identical parallel devices merged and every
    node that only joins two resistors taken out, which is the same circuit with no offsets drawn,
    and the kit cells' extracted wiring networks shorted with their capacitance kept, which is not:
    the failure note on the kit cells' wiring networks gives what that moves. A bench that draws
    mismatch must leave it unset.
    """

    def __init__(self, environ=None, merged=False):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.process = environ["SIGNOFF_PROCESS"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.values = {key: float(environ[f"SIGNOFF_{key.upper()}"]) for key in PARAMS}
        except KeyError as missing:
            raise SimulationError(f"corner variable {missing} is not set") from None
        self.folder = Path(environ.get("SIGNOFF_DIR") or Path("build/runs") / self.name)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.merged, self.devices, self.kits = None, None, {}
        if merged:
            self.merged = (self.folder / MERGED).resolve()
            try:
                self.devices = mergedevices.merge_file(self.netlist, self.merged)
            except mergedevices.MergeError as error:
                raise SimulationError(f"{self.netlist}: {error}") from None
            print(f"simlib: {self.devices[0]} devices of the cells merged into {self.devices[1]}, "
                  f"{self.devices[2]} series nodes taken out, {self.devices[3]} wiring resistors of the kit "
                  f"cells shorted", flush=True)

    def kit(self, path):
        """A kit netlist as the decks include it: with merged cells, reduced as the cells are"""
        if not self.merged:
            return Path(path)
        if path not in self.kits:
            target = self.folder / f"{Path(path).stem}_merged.spice"
            try:
                text = mergedevices.reduce(Path(path).read_text())[0]
            except mergedevices.MergeError as error:
                raise SimulationError(f"{path}: {error}") from None
            target.write_text(text)
            self.kits[path] = target.resolve()
        return self.kits[path]

    def __getattr__(self, key):
        if key in PARAMS:
            return self.values[key]
        raise AttributeError(key)

    def includes(self):
        return f".include {self.header}\n.include {self.merged or self.netlist}\n"


def spiceinit(folder):
    """Write the run folder's start-up file

    The preset search runs several decks of one folder at once, so a rewrite in place could be
    read half written by a starting ngspice, which then loads no device models. The file is
    written once, through a rename.
    """
    pdk = os.environ["PDK_ROOT"]
    text = f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    staged = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    staged.write_text(text)
    os.replace(staged, path)


MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def run(folder, name, deck, stop_time=None):
    """Run one deck in batch mode, fail on any error, return its measures and log

    A transient deck ends its control block with
        let tend = time[length(time) - 1]
        echo "tend = $&tend"
    and passes stop_time, so a run cut short is an error.
    """
    folder = Path(folder)
    # Merged devices share one threshold, so a drawn offset would land on several at once
    if MERGED in deck and "delvtrand" in deck.lower():
        raise SimulationError(f"{name}: draws offsets on merged devices")
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M) or "simulation(s) aborted" in log:
        raise SimulationError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    if "failed" in log.lower() and "measure" in log.lower():
        raise SimulationError(f"{name}: a measure failed, see {folder / (name + '.log')}")
    measures = {key.lower(): float(value) for key, value in MEASURE.findall(log)}
    # ASAP7 runs can abort with exit code 0, so a transient must print how far it got (tend)
    if stop_time is not None:
        reached = measures.get("tend")
        # ngspice echoes tend with six digits
        if reached is None or reached < stop_time * (1 - 1e-5):
            raise SimulationError(f"{name}: stopped at {reached} s before {stop_time} s")
    return measures, log


def read_table(path, columns):
    """Read a wrdata file: pairs of (time, value) columns, one per vector"""
    rows = []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        values = [float(field) for field in fields]
        if len(values) != 2 * columns:
            raise SimulationError(f"{path}: expected {2 * columns} columns, got {len(values)}")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path}: no data")
    time = [row[0] for row in rows]
    return time, [[row[2 * index + 1] for row in rows] for index in range(columns)]


def last_point(path):
    """Every vector's value at the last point of an ASCII raw file"""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SimulationError(f"{path}: not an ASCII raw file") from None
    names = [lines[names_at + index].split()[1] for index in range(count)]
    fields = " ".join(lines[values_at:]).split()
    points = len(fields) // (count + 1)
    if points < 1 or len(fields) != points * (count + 1):
        raise SimulationError(f"{path}: {len(fields)} numbers for {count} vectors")
    last = fields[-count:]
    return {name.lower(): float(value) for name, value in zip(names, last)}


def cpu_minutes():
    """CPU of this bench and every ngspice run it waited for, in minutes"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def report_cpu():
    """Print the bench's CPU as a figure, which CI adds up per bench"""
    print(f"cpu_min = {cpu_minutes():.2f}", flush=True)
