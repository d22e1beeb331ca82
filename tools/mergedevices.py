#!/usr/bin/env python3
"""Parallel device merging"""
# A merged device carries one threshold for all its fins, so only decks that draw no mismatch
# may take merged cells.
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class MergeError(ValueError):
    pass


def number(text):
    """Value of a SPICE number with its scale suffix, or None for an expression"""
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Physical lines joined with their + continuations, each with its original text"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            joined, original = lines[-1]
            lines[-1] = (joined + " " + line[1:], original + "\n" + line)
        else:
            lines.append((line, line))
    return lines


def parse_device(line):
    """Name, nodes, model and parameters of a device line, comments dropped"""
    body = re.split(r"\s[$;]", " " + line, maxsplit=1)[0]
    fields = body.split()
    positional = []
    while fields and "=" not in fields[0]:
        positional.append(fields.pop(0))
    params = {}
    for field in fields:
        key, _, value = field.partition("=")
        if not key or not value or "=" in value:
            raise MergeError(f"unreadable parameter {field!r} in: {line}")
        if key.lower() in params:
            raise MergeError(f"parameter {key} given twice in: {line}")
        params[key.lower()] = value
    if len(positional) != 6:
        raise MergeError(f"expected a name, four nodes and a model before the parameters in: {line}")
    if "delvtrand" in params:
        raise MergeError(f"{positional[0]} carries a drawn offset, so it must not be merged")
    return positional[0], [node.lower() for node in positional[1:5]], positional[5], params


def key_of(model, nodes, params):
    """What must match for two devices to merge: model, nodes and every parameter but nfin"""
    others = []
    for name, value in sorted(params.items()):
        if name == "nfin":
            continue
        parsed = number(value)
        others.append((name, f"{parsed:.12g}" if parsed is not None else value.lower()))
    return model.lower(), tuple(nodes), tuple(others)


def merge(text):
    """Merged netlist text, with the device counts before and after

    Devices of one subcircuit with the same model, the same four nodes and the same parameters
    apart from nfin become one device with their fins summed.
    """
    lines = logical_lines(text)
    groups, order, scopes, opened = {}, [], [0], 0
    for index, (line, _) in enumerate(lines):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            opened += 1
            scopes.append(opened)
        elif head == ".ends":
            if len(scopes) == 1:
                raise MergeError(f".ends outside a subcircuit: {line}")
            scopes.pop()
        elif head[:1] in ("m", "n"):
            name, nodes, model, params = parse_device(line)
            fins = params.get("nfin")
            if fins is None:
                key = ("single", index)
            else:
                count = number(fins)
                if count is None or count <= 0 or count != int(count):
                    raise MergeError(f"{name}: nfin={fins} is not a whole number of fins")
                key = (scopes[-1],) + key_of(model, nodes, params)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((index, name, nodes, model, params))

    # Write the first device of each group with the group's fins, and drop the rest
    replaced, dropped = {}, set()
    for key in order:
        members = groups[key]
        if len(members) == 1:
            continue
        index, name, nodes, model, params = members[0]
        total = sum(int(number(member[4]["nfin"])) for member in members)
        merged = dict(params, nfin=str(total))
        replaced[index] = " ".join([name, *nodes, model] + [f"{key}={value}" for key, value in merged.items()])
        dropped.update(member[0] for member in members[1:])
    out = [replaced.get(index, original) for index, (_, original) in enumerate(lines) if index not in dropped]
    before = sum(len(members) for members in groups.values())
    return "\n".join(out) + "\n", before, len(order)


def elements(body):
    """Kind, name, nodes and value of each element line of a subcircuit body"""
    records = []
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind in ("m", "n"):
            name, nodes, model, params = parse_device(line)
            value = (model.lower(),) + tuple(sorted((key, value.lower()) for key, value in params.items()))
        elif kind in ("r", "c"):
            if len(fields) != 4:
                raise MergeError(f"expected two nodes and a value in: {line}")
            name, nodes, value = fields[0], [node.lower() for node in fields[1:3]], (fields[3].lower(),)
        elif kind == "x":
            positional = [field for field in fields if "=" not in field]
            name, nodes = fields[0], [node.lower() for node in positional[1:-1]]
            value = (positional[-1].lower(),) + tuple(sorted(field.lower() for field in fields if "=" in field))
        else:
            raise MergeError(f"no rule to merge a {fields[0]} element in: {line}")
        records.append([kind, name, nodes, value])
    return records


def collapse(records, fixed):
    """Join internal nets whose elements are identical and go to the same other nets

    Such nets are branches in parallel, which carry the same voltages when no offsets are drawn.
    Returns True when some nets were joined.
    """
    signatures = {}
    for kind, _, nodes, value in records:
        for net in set(nodes):
            if net in fixed:
                continue
            shape = (kind, value, tuple("*" if node == net else node for node in nodes))
            signatures.setdefault(net, []).append(shape)
    classes = {}
    for net, shapes in signatures.items():
        classes.setdefault(tuple(sorted(shapes)), []).append(net)
    joined = {net: members[0] for members in classes.values() if len(members) > 1 for net in members[1:]}
    for record in records:
        record[2] = [joined.get(node, node) for node in record[2]]
    return bool(joined)


def definitions(text):
    """Ports, parameter defaults and body lines of every subcircuit in text, by lower-case name"""
    lines, cells = subcircuits(text)
    found = {}
    for name, ports, body, (start, _) in cells:
        header = re.split(r"\s\$", " " + lines[start][0], maxsplit=1)[0].split()
        defaults = dict(field.lower().split("=", 1) for field in header[2:] if "=" in field)
        found[name.lower()] = ([port.lower() for port in ports], defaults, [line for _, line in body])
    return found


def substitute(line, params):
    """Element line with the subcircuit's parameters replaced by their values inside {} expressions"""
    def inside(match):
        expression = match.group(1)
        for key, value in params.items():
            expression = re.sub(rf"\b{re.escape(key)}\b", value, expression, flags=re.I)
        return "{" + expression + "}"
    return re.sub(r"\{([^}]*)\}", inside, line)


def scaled(record, count):
    """An element record standing for count identical elements in parallel"""
    kind, element, nodes, value = record
    if count == 1:
        return record
    if kind in ("m", "n"):
        params = dict(value[1:])
        fins = number(params.get("nfin", ""))
        if fins is None or fins != int(fins):
            raise MergeError(f"{element}: cannot merge {count} parallel copies without a whole nfin")
        params["nfin"] = str(int(fins) * count)
        return [kind, element, nodes, (value[0],) + tuple(sorted(params.items()))]
    if kind in ("r", "c"):
        expression = value[0].strip("{}")
        return [kind, element, nodes, (f"{{({expression}){'/' if kind == 'r' else '*'}{count}}}",)]
    raise MergeError(f"{element}: no rule to merge parallel copies of a {kind} element")


def flatten(records, cells, depth=0, copies=True):
    """Records with every instance of a subcircuit defined in cells expanded into its elements

    With copies set, instances of one subcircuit with the same nets and parameters are parallel
    copies, so only one is expanded, with its devices' fins and its capacitors multiplied and its
    resistors divided. An expanded element is named after its own name and its instance, and an
    internal net of the instance as ngspice names it in the hierarchy, instance.net, so that node
    voltages carry over between flattened and hierarchical decks.
    """
    if depth > 8:
        raise MergeError("subcircuits nested too deep to flatten")
    counts, first = {}, {}
    for index, (kind, _, nodes, value) in enumerate(records):
        if kind == "x" and value[0] in cells:
            key = (value, tuple(nodes)) if copies else index
            counts[key] = counts.get(key, 0) + 1
            first.setdefault(key, index)
    out = []
    for index, (kind, element, nodes, value) in enumerate(records):
        called = value[0] if kind == "x" else None
        if called not in cells:
            out.append([kind, element, nodes, value])
            continue
        key = (value, tuple(nodes)) if copies else index
        if first[key] != index:
            continue
        ports, defaults, body = cells[called]
        if len(ports) != len(nodes):
            raise MergeError(f"{element} gives {len(nodes)} nets to {len(ports)} ports of {called}")
        params = dict(defaults)
        params.update(field.split("=", 1) for field in value[1:])
        mapping = dict(zip(ports, nodes))
        inner = elements([substitute(line, params) for line in body])
        for record in inner:
            record[1] = f"{record[1]}_{element}"
            record[2] = [mapping.get(node) or (node if node in ("0", "gnd") else f"{element}.{node}".lower())
                         for node in record[2]]
        out += [scaled(record, counts[key]) for record in flatten(inner, cells, depth + 1, copies)]
    return out


def parallel(records):
    """Resistors and capacitors between the same two nets, of one value, as one element"""
    groups, order = {}, []
    for record in records:
        kind, _, nodes, value = record
        key = (kind, tuple(sorted(nodes)), value) if kind in ("r", "c") else id(record)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(record)
    out = []
    for key in order:
        members = groups[key]
        first = members[0]
        if len(members) > 1:
            expression = first[3][0].strip("{}")
            scaled = f"{{({expression})/{len(members)}}}" if first[0] == "r" else f"{{({expression})*{len(members)}}}"
            first = [first[0], first[1], first[2], (scaled,)]
        out.append(first)
    return out


def specialise(text, cell, nets, name):
    """Subcircuit cell with the ports that share a net joined into one, and its parallel branches merged

    nets gives the net of each port of one instance. Instances of subcircuits that text defines are
    flattened first. Returns the new subcircuit and the nets of its ports.
    """
    cells = definitions(text)
    if cell.lower() not in cells:
        raise MergeError(f"no definition of {cell}")
    ports, _, body = cells[cell.lower()]
    if len(ports) != len(nets):
        raise MergeError(f"{cell} has {len(ports)} ports, the instance gives {len(nets)} nets")

    # Join the ports that the instance puts on one net
    first = {}
    for port, net in zip(ports, nets):
        first.setdefault(net, port)
    rename = {port: first[net] for port, net in zip(ports, nets)}
    records = elements(body)
    for record in records:
        record[2] = [rename.get(node, node) for node in record[2]]
    records = flatten(records, cells)
    kept = list(dict.fromkeys(rename.values()))

    # Join parallel branches until none is left, then merge the devices that now share nodes
    while collapse(records, set(kept) | {"0"}):
        pass
    body = []
    for kind, element, nodes, value in parallel(records):
        if kind in ("m", "n"):
            params = " ".join(f"{key}={setting}" for key, setting in value[1:])
            body.append(f"{element} {' '.join(nodes)} {value[0]} {params}")
        elif kind == "x":
            body.append(" ".join([element, *nodes, *value]))
        else:
            body.append(f"{element} {' '.join(nodes)} {value[0]}")
    merged, _, _ = merge("\n".join([f".subckt {name} {' '.join(kept)}", *body, f".ends {name}"]))
    return merged, [net for port, net in zip(ports, nets) if rename[port] == port]


def resistor(line):
    """Name, nodes and value of a plain resistor line, or None for any other line"""
    body = re.split(r"\s\$", " " + line, maxsplit=1)[0].split()
    if len(body) != 4 or body[0][:1].lower() != "r":
        return None
    value = number(body[3])
    if value is None or value <= 0:
        return None
    return body[0], [body[1].lower(), body[2].lower()], value


def join_series(text):
    """Netlist text with every local node that only joins two plain resistors taken out

    The two resistors become one with their values summed, which is the same network. Ports,
    ground and any node named by another element stay. Returns the text and the number of nodes
    taken out.
    """
    lines, cells = subcircuits(text)

    replaced, dropped, removed = {}, set(), 0
    for _, ports, body, _ in cells:
        ports = {port.lower() for port in ports}

        # Count every use of each word, so a node named by anything but two resistors stays
        uses, resistors = {}, {}
        for index, line in body:
            parsed = resistor(line)
            if parsed:
                resistors[index] = [parsed[0], list(parsed[1]), parsed[2]]
                words = parsed[1]
            else:
                words = line.lower().split()
                if words[0][:1] in "mnxcrdqvil":
                    words = [word for word in words if "=" not in word]
                else:
                    words = re.split(r"[^\w.%#]+", " ".join(words))
            for word in words:
                uses.setdefault(word, []).append(index)
        for node, where in uses.items():
            if node in ports or node in ("0", "gnd") or len(where) != 2:
                continue
            first, second = where
            if first == second or first not in resistors or second not in resistors:
                continue
            kept, gone = resistors[first], resistors.pop(second)
            outer = [each for each in gone[1] if each != node]
            kept[1] = [outer[0] if each == node else each for each in kept[1]]
            kept[2] += gone[2]
            # The far node of the dropped resistor is now used by the kept one
            uses[outer[0]] = [first if each == second else each for each in uses[outer[0]]]
            dropped.add(second)
            replaced[first] = kept
            removed += 1
    out = []
    for index, (_, original) in enumerate(lines):
        if index in dropped:
            continue
        if index in replaced:
            name, nodes, value = replaced[index]
            out.append(f"{name} {nodes[0]} {nodes[1]} {value:.12g}")
        else:
            out.append(original)
    return "\n".join(out) + "\n", removed


def subcircuits(text):
    """Logical lines, and the name, ports, body and line span of every subcircuit in order

    Each body line comes with its index among the logical lines, its extraction's $ annotations
    and comment lines dropped. Nesting is refused.
    """
    lines = logical_lines(text)
    found, current = [], None
    for index, (line, _) in enumerate(lines):
        body = re.split(r"\s\$", " " + line, maxsplit=1)[0].strip()
        fields = body.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            if current:
                raise MergeError(f"nested subcircuit: {line}")
            current = [fields[1], [field for field in fields[2:] if "=" not in field], [], index]
        elif head == ".ends":
            if not current:
                raise MergeError(f".ends outside a subcircuit: {line}")
            found.append((current[0], current[1], current[2], (current[3], index)))
            current = None
        elif current and fields and not head.startswith("*"):
            current[2].append((index, body))
    if current:
        raise MergeError("a subcircuit has no .ends")
    return lines, found


def short_networks(text):
    """Netlist text with the extracted wiring networks of its cells shorted

    A network is a subcircuit of resistors and capacitors alone, as the kit's extraction writes one
    for each net of a cell. In every cell that calls networks, the networks are flattened into the
    cell, each resistor of theirs joins its two nodes, and their capacitors stay between the joined
    nodes, summed where they fall in parallel; a capacitor whose two nodes join is dropped. The
    cell's own elements stay. This is not the same circuit: it leaves out the wiring resistance
    (the kit's values reach about 110 ohm, with time constants under 0.01 ps) and keeps every
    capacitance. Returns the text and the numbers of cells reduced and resistors shorted.
    """
    lines, cells = subcircuits(text)
    networks = {}
    for name, ports, body, _ in cells:
        if body and all(line.split()[0][:1].lower() in ("r", "c") for _, line in body):
            networks[name.lower()] = (ports, [line for _, line in body])

    replaced, dropped, flattened, reduced, shorted = {}, set(), set(), 0, 0
    for name, ports, body, (start, end) in cells:
        if name.lower() in networks:
            continue
        body = [line for _, line in body]
        calls = [line for line in body if line.split()[0][:1].lower() == "x"
                 and [field for field in line.split() if "=" not in field][-1].lower() in networks]
        if not calls:
            continue
        flattened.update([field for field in call.split() if "=" not in field][-1].lower() for call in calls)
        outer = [port.lower() for port in ports]
        parent = {}

        def find(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        own = set()
        for line in body:
            if line not in calls:
                own.update(word.lower() for word in line.split()[1:] if "=" not in word)

        def rank(node):
            return (0 if node in outer else 1 if node in ("0", "gnd") else 2 if node in own else 3, node)

        def join(first, second):
            first, second = find(first), find(second)
            if first == second:
                return
            if first in outer and second in outer:
                raise MergeError(f"{name}: the wiring joins ports {first} and {second}")
            keep, gone = sorted((first, second), key=rank)
            parent[gone] = keep

        capacitors = []
        for call in calls:
            fields = [field for field in call.split() if "=" not in field]
            instance, nets, network = fields[0].lower(), [net.lower() for net in fields[1:-1]], fields[-1].lower()
            inner, elements = networks[network]
            if len(inner) != len(nets):
                raise MergeError(f"{name}: {instance} gives {len(nets)} nets to {len(inner)} ports of {network}")
            mapping = dict(zip((port.lower() for port in inner), nets))

            def node(word, instance=instance, mapping=mapping):
                word = word.lower()
                if word in mapping:
                    return mapping[word]
                return word if word in ("0", "gnd") else re.sub(r"\W", "_", f"{instance}_{word}")

            for element in elements:
                fields = element.split()
                if len(fields) != 4:
                    raise MergeError(f"expected two nodes and a value in {network}: {element}")
                if fields[0][:1].lower() == "r":
                    join(node(fields[1]), node(fields[2]))
                    shorted += 1
                else:
                    value = number(fields[3])
                    if value is None:
                        raise MergeError(f"unreadable capacitance in {network}: {element}")
                    capacitors.append((node(fields[1]), node(fields[2]), value))

        out = [lines[start][1]]
        for line in body:
            if line in calls:
                continue
            fields = line.split()
            kind = fields[0][:1].lower()
            if kind in ("m", "n", "r", "c", "x", "d"):
                count = 4 if kind in ("m", "n") else 2 if kind in ("r", "c", "d") else None
                if count is None:
                    count = len([field for field in fields if "=" not in field]) - 2
                fields = [fields[0]] + [find(word.lower()) for word in fields[1:1 + count]] + fields[1 + count:]
            else:
                raise MergeError(f"{name}: no rule to reduce: {line}")
            out.append(" ".join(fields))
        summed = {}
        for first, second, value in capacitors:
            first, second = find(first), find(second)
            if first != second:
                key = tuple(sorted((first, second)))
                summed[key] = summed.get(key, 0.0) + value
        out += [f"cwire{index} {first} {second} {value:.6g}" for index, ((first, second), value)
                in enumerate(sorted(summed.items()))]
        out.append(lines[end][1])
        replaced[start] = "\n".join(out)
        dropped.update(range(start + 1, end + 1))
        reduced += 1

    # drop the flattened networks that no cell calls any more
    called = set()
    for index, (line, _) in enumerate(lines):
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0][:1].lower() == "x" and index not in dropped:
            called.add(fields[-1].lower())
    for index in replaced:
        for line in replaced[index].splitlines():
            fields = [field for field in line.split() if "=" not in field]
            if fields and fields[0][:1].lower() == "x":
                called.add(fields[-1].lower())
    for name, _, _, (start, end) in cells:
        if name.lower() in flattened and name.lower() not in called:
            dropped.update(range(start, end + 1))
    out = [replaced.get(index, original) for index, (_, original) in enumerate(lines)
           if index in replaced or index not in dropped]
    return "\n".join(out) + "\n", reduced, shorted


def reduce(text):
    """Wiring networks shorted, parallel devices merged and series nodes taken out; returns the
    text, the device counts before and after, the nodes taken out and the resistors shorted"""
    text, _, shorted = short_networks(text)
    text, before, after = merge(text)
    text, joined = join_series(text)
    return text, before, after, joined, shorted


def merge_file(source, target):
    """Reduce one netlist file into another; returns the device counts, the series nodes taken out
    and the wiring resistors shorted"""
    text, before, after, joined, shorted = reduce(Path(source).read_text())
    Path(target).write_text(text)
    return before, after, joined, shorted


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: mergedevices.py NETLIST MERGED")
    try:
        before, after, joined, shorted = merge_file(sys.argv[1], sys.argv[2])
    except MergeError as error:
        sys.exit(f"mergedevices: {error}")
    print(f"mergedevices: {before} devices into {after}, {joined} series nodes taken out, {shorted} wiring "
          f"resistors shorted, in {sys.argv[2]}")


if __name__ == "__main__":
    main()
