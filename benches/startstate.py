"""Start state of the transistor loop run"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mergedevices  # noqa: E402


def read_raw(path):
    """Names, kinds and values (points by vectors) of a real ngspice raw file, binary or ASCII"""
    data = Path(path).read_bytes()
    names, kinds, count, points, body, binary = [], [], None, None, None, None
    offset = 0
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            break
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise ValueError(f"{path}: complex data")
        elif key == "no. variables":
            count = int(line.split(":")[1])
        elif key == "no. points":
            points = int(line.split(":")[1])
        elif key == "variables":
            if count is None:
                raise ValueError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise ValueError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
                kinds.append(fields[2].lower())
        elif key in ("binary", "values"):
            body, binary = data[offset:], key == "binary"
            break
    if body is None or count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: not a complete raw file")
    if binary:
        if len(body) < 8 * count * points:
            raise ValueError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        fields = body.decode("latin-1").split()
        # every point starts with its index
        if len(fields) != points * (count + 1):
            raise ValueError(f"{path}: {len(fields)} numbers for {points} points of {count} vectors")
        values = np.asarray(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    return names, kinds, values


def node_name(name):
    """Node name of a voltage vector, without any v() around it"""
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def voltages_at(names, kinds, values, index):
    """Every node voltage at one stored point"""
    return {node_name(name): float(values[index, column]) for column, (name, kind) in enumerate(zip(names, kinds))
            if kind == "voltage" and name != "time"}


def column(names, values, name):
    """One vector of a raw file by its name, with or without v()"""
    wanted = node_name(name.lower())
    for index, each in enumerate(names):
        if node_name(each) == wanted:
            return values[:, index]
    raise ValueError(f"no vector {name} in the raw file")


def ic_lines(voltages, per_line=30):
    """.ic cards holding the given node voltages"""
    if not voltages:
        raise ValueError("no node voltages for the start state")
    items = [f"v({node})={value:.7g}" for node, value in sorted(voltages.items())]
    return [".ic " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line)]


def subcircuits(texts):
    """Ports and element lines of each subcircuit, by lower-case name; the first definition wins"""
    cells = {}
    for text in texts:
        for name, ports, body, _ in mergedevices.subcircuits(text)[1]:
            lines = [line.lower().split() for _, line in body if not line.startswith(".")]
            cells.setdefault(name.lower(), ([port.lower() for port in ports], lines))
    return cells


def passive_nodes(texts, cell, prefix):
    """Hierarchical names of the nodes inside cell that only resistors and capacitors touch

    Such a node has one DC solution once its neighbours are held, so it need not be held. A
    node on a subcircuit's port counts what the subcircuit puts on that port.
    """
    cells = subcircuits(texts)
    if cell.lower() not in cells:
        raise ValueError(f"no subcircuit {cell}")
    kinds_of, names = {}, set()

    def uses(name):
        """Kinds of element on each node of one subcircuit, and its instances"""
        ports, lines = cells[name]
        found, instances = {}, []
        for fields in lines:
            kind = fields[0][0]
            if kind in "rc":
                touched = [(node, {kind}) for node in fields[1:3]]
            elif kind in "mn":
                touched = [(node, {"other"}) for node in fields[1:5]]
            elif kind == "x":
                positional = [field for field in fields if "=" not in field]
                child = positional[-1]
                if child not in cells:
                    raise ValueError(f"no subcircuit {child} for {fields[0]}")
                child_kinds = port_kinds(child)
                touched = [(node, child_kinds[port]) for node, port in zip(positional[1:-1], cells[child][0])]
                instances.append((fields[0], child))
            else:
                touched = [(node, {"other"}) for node in re.split(r"[^\w.%#]+", " ".join(fields[1:])) if node]
            for node, kinds in touched:
                found.setdefault(node, set()).update(kinds)
        return found, instances

    def port_kinds(name):
        if name not in kinds_of:
            found, _ = uses(name)
            kinds_of[name] = {port: found.get(port, set()) for port in cells[name][0]}
        return kinds_of[name]

    def walk(name, path):
        found, instances = uses(name)
        ports = cells[name][0]
        for node, kinds in found.items():
            if node not in ports and node != "0" and "r" in kinds and kinds <= {"r", "c"}:
                names.add(path + node)
        for instance, child in instances:
            walk(child, f"{path}{instance}.")

    walk(cell.lower(), prefix)
    return names


def start_index(time, divided, high, earliest, latest):
    """Last stored point between earliest and latest, which must find the divider output low"""
    time, divided = np.asarray(time, dtype=float), np.asarray(divided, dtype=float)
    if time.size != divided.size or time.size < 2:
        raise ValueError("time and divider output differ in length or hold too few points")
    candidates = np.nonzero((time <= latest) & (time >= earliest))[0]
    if not candidates.size:
        raise ValueError(f"no stored point between {earliest:.4e} and {latest:.4e} s")
    index = int(candidates[-1])
    if divided[index] > 0.1 * high:
        raise ValueError(f"the divider output is not low at {time[index]:.4e} s")
    return index


def compare(reference, measured, limits):
    """Rows of (name, reference, measured, difference, limit, within) for each named node"""
    rows = []
    for name, limit in limits.items():
        if name not in reference or name not in measured:
            raise ValueError(f"no value for {name}")
        difference = measured[name] - reference[name]
        rows.append((name, reference[name], measured[name], difference, limit, abs(difference) <= limit))
    return rows


def table(rows, title):
    """Text table of compare() rows, voltages in V and differences in mV"""
    lines = [title, f"{'node':<12}{'reference':>12}{'measured':>12}{'diff mV':>10}{'limit mV':>10}  within"]
    for name, reference, measured, difference, limit, within in rows:
        lines.append(f"{name:<12}{reference:>12.5f}{measured:>12.5f}{difference * 1e3:>10.2f}{limit * 1e3:>10.2f}"
                     f"  {'yes' if within else 'NO'}")
    return "\n".join(lines)


def pulse_rises(time, value, level, edges, window):
    """Delay from each edge to the first rise of value through level within window after it"""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise ValueError("time and value differ in length or hold too few points")
    if not np.all(np.isfinite(value)):
        raise ValueError("the waveform holds a value that is not finite")
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    rises = time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])
    delays = []
    for edge in np.asarray(edges, dtype=float):
        after = rises[(rises > edge) & (rises <= edge + window)]
        if not after.size:
            raise ValueError(f"no rise within {window * 1e12:.0f} ps of the edge at {edge:.4e} s")
        delays.append(after[0] - edge)
    return np.asarray(delays)


def first_cycle_offset(delays):
    """Largest distance of the first delay from each later one, signed as the first less the later"""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("needs at least two finite delays")
    differences = delays[0] - delays[1:]
    return float(differences[int(np.argmax(abs(differences)))])
