"""Merge Magic's parallel MOS fingers back into the schematic's units.

Magic extracts every finger of a PCell as its own device with its own junction areas.
We keep the schematic's device lines (kit device, w, ng, m) wherever the extracted
fingers between the same nets add up to the same width, keep every other extracted
device as it is, and keep Magic's capacitors.
"""

import argparse
import collections
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rsil", "rppd", "rhigh"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
TOLERANCE = 0.01

# The kit's MOS models add the gate's fringe and overlap capacitance to its own contacts
# when pre_layout=1, and expect an extractor to supply it when 0. Magic extracts only the
# wiring, not that fringe, so every merged MOS keeps the kit's pre-layout capacitance, even
# though Magic's own device lines say 0. This is the larger figure at the pad and on the loop.
PRE_LAYOUT = 1


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def cards(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist by lower-case name: (name, ports, element lines)."""
    found = {}
    current = None
    for line in cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} inside {current[0]}")
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            if current[0].lower() in found:
                raise NetlistError(f"subcircuit {current[0]} twice")
            found[current[0].lower()] = current
            current = None
        elif current is not None:
            current[2].append(line)
        elif head not in (".end",) and not head.startswith("."):
            raise NetlistError(f"element outside a subcircuit: {line!r}")
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def subcircuit(text, name=None):
    """Ports and element lines of the named subcircuit, or of the only one."""
    found = subcircuits(text)
    if name is None:
        if len(found) != 1:
            raise NetlistError(f"expected one subcircuit, found {sorted(found)}")
        name = next(iter(found))
    if name.lower() not in found:
        raise NetlistError(f"no subcircuit {name}")
    name, ports, body = found[name.lower()]
    return name, ports, body


def flatten(found, name, label="", nets=None, inside=()):
    """Kit devices of a subcircuit with our own subcircuits expanded in place.

    An inner net takes its instance's name as signoff writes it (x1/n becomes x1_n), and
    a device its instance's label in front of its own (Xclamp_XBIG).
    """
    _, ports, body = found[name.lower()]
    if name.lower() in inside:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    outer = dict(zip([p.lower() for p in ports], nets or [p.lower() for p in ports]))
    prefix = label.lower() + "_" if label else ""
    devices = []
    for line in body:
        if line[0].lower() != "x":
            continue
        own, terminals, model, params = device(line)
        terminals = [outer.get(net, prefix + net) for net in terminals]
        full = f"{label}_{own}" if label else own
        if model in found:
            if "m" in params:
                raise NetlistError(f"{full}: m= on our own subcircuit {model}")
            child_ports = found[model][1]
            if len(child_ports) != len(terminals):
                raise NetlistError(f"{full}: {len(terminals)} nets for the {len(child_ports)} ports of {model}")
            devices.extend(flatten(found, model, full, terminals, inside + (name.lower(),)))
        else:
            devices.append((full, terminals, model, params))
    return devices


def device(line):
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    params = {}
    rest = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
        else:
            rest.append(word.lower())
    if len(rest) < 2:
        raise NetlistError(f"device with no model: {line!r}")
    return words[0], rest[:-1], rest[-1], params


def mos_key(nets, model, params):
    drain, gate, source, bulk = nets
    return (model, round(value(params["l"]) * 1e9), gate, bulk, frozenset((drain, source)))


def mos_width(params):
    return value(params["w"]) * value(params.get("m", "1"))


def series_chains(resistors, fixed):
    """Chains of resistor segments joined at nodes that nothing else touches.

    resistors: (nets, model, params, line); fixed: nets that must stay (ports and
    every other device's terminals). Returns (ends, segments, inner nodes in order).
    """
    ends_at = collections.defaultdict(list)
    for index, (nets, *_) in enumerate(resistors):
        for net in nets[:2]:
            ends_at[net].append(index)
    inner = {net for net, found in ends_at.items() if len(found) == 2 and net not in fixed}

    chains = []
    used = set()
    for start, found in ends_at.items():
        if start in inner:
            continue
        for first in found:
            if first in used:
                continue
            segments, nodes, node, index = [], [], start, first
            while True:
                used.add(index)
                segments.append(index)
                a, b = resistors[index][0][:2]
                node = b if a == node else a
                if node not in inner:
                    break
                nodes.append(node)
                index = next(other for other in ends_at[node] if other != index)
            chains.append(((start, node), segments, nodes))
    if len(used) != len(resistors):
        raise NetlistError("a ring of resistor segments with no end")
    return chains


def merge(schematic_text, extracted_text, cell, pre_layout=PRE_LAYOUT):
    _, schematic_ports, _ = subcircuit(schematic_text, cell)
    name, ports, body = subcircuit(extracted_text, cell)
    if [p.lower() for p in ports] != [p.lower() for p in schematic_ports]:
        raise NetlistError(f"ports {ports} against the schematic's {schematic_ports}")

    # schematic units by terminal class
    wanted = collections.OrderedDict()
    schematic_resistors = []
    for label, nets, model, params in flatten(subcircuits(schematic_text), cell):
        if model in RESISTOR_MODELS:
            schematic_resistors.append((label, nets, model, params))
            continue
        if model not in MOS_MODELS:
            continue
        if len(nets) != 4:
            raise NetlistError(f"schematic MOS {label} has {len(nets)} terminals")
        wanted.setdefault(mos_key(nets, model, params), []).append((label, nets, model, params))

    # extracted fingers by the same classes
    drawn = collections.defaultdict(float)
    others = []
    resistors = []
    capacitors = []
    dummies = 0
    for line in body:
        kind = line[0].lower()
        if kind == "c":
            words = line.split()
            if len(words) < 4:
                raise NetlistError(f"capacitor with too few fields: {line!r}")
            value(words[3])
            capacitors.append((words[1].lower(), words[2].lower(), line))
        elif kind == "x":
            label, nets, model, params = device(line)
            if model in MOS_MODELS:
                if len(nets) != 4 or "w" not in params or "l" not in params:
                    raise NetlistError(f"extracted MOS {label} is incomplete: {line!r}")
                if nets[0] == nets[2]:
                    # shorted dummy
                    dummies += 1
                    continue
                drawn[mos_key(nets, model, params)] += mos_width(params)
            elif model in RESISTOR_MODELS:
                if len(nets) != 3 or "w" not in params or "l" not in params:
                    raise NetlistError(f"extracted resistor {label} is incomplete: {line!r}")
                resistors.append((nets, model, params, line))
            else:
                others.append((nets, line))
        elif kind in "rd":
            others.append(([net.lower() for net in line.split()[1:3]], line))
        else:
            raise NetlistError(f"unexpected element: {line!r}")

    for key in set(wanted) | set(drawn):
        schematic_width = sum(mos_width(p) for *_, p in wanted.get(key, []))
        if key not in drawn or key not in wanted or abs(drawn[key] - schematic_width) > TOLERANCE * schematic_width:
            model, length, gate, bulk, pair = key
            raise NetlistError(
                f"{model} l={length}n gate {gate} bulk {bulk} between {sorted(pair)}: "
                f"drawn {drawn.get(key, 0) * 1e6:.4g} um, schematic {schematic_width * 1e6:.4g} um"
            )

    # resistor segments in series back into the schematic's resistors; a node inside a
    # chain hands its capacitors to the nearer end, half to each when in the middle
    fixed = {p.lower() for p in ports}
    for nets, _ in others:
        fixed.update(nets)
    for units in wanted.values():
        for _, nets, _, _ in units:
            fixed.update(nets)
    for nets, *_ in resistors:
        fixed.add(nets[2])
    moved = {}
    kept_resistors = []
    merged_resistors = []
    for (first, last), segments, nodes in series_chains(resistors, fixed):
        parts = [resistors[index] for index in segments]
        model = parts[0][1]
        width = value(parts[0][2]["w"])
        body = parts[0][0][2]
        if any(p[1] != model or abs(value(p[2]["w"]) - width) > 1e-9 or p[0][2] != body for p in parts):
            kept_resistors.extend(parts)
            continue
        length = sum(value(p[2]["l"]) for p in parts)
        match = None
        for unit in schematic_resistors:
            label, nets, unit_model, params = unit
            if unit_model == model and {nets[0], nets[1]} == {first, last} and nets[2] == body \
                    and abs(value(params["w"]) - width) <= TOLERANCE * width:
                match = unit
        if match is None:
            kept_resistors.extend(parts)
            continue
        label, nets, unit_model, params = match
        if abs(value(params["l"]) - length) > TOLERANCE * value(params["l"]):
            raise NetlistError(f"{label}: drawn l {length * 1e6:.4g} um in {len(parts)} segments, "
                               f"schematic {value(params['l']) * 1e6:.4g} um")
        schematic_resistors.remove(match)
        merged_resistors.append(match)
        count = len(parts)
        for position, node in enumerate(nodes, 1):
            if 2 * position < count:
                moved[node] = [(first, 1.0)]
            elif 2 * position > count:
                moved[node] = [(last, 1.0)]
            else:
                moved[node] = [(first, 0.5), (last, 0.5)]

    out = [f"* generated by scripts/merge_units.py from Magic's extraction of {name}", f".subckt {name} {' '.join(ports)}"]
    live = {p.lower() for p in ports}
    for label, nets, model, params in merged_resistors:
        keep = " ".join(f"{k}={v}" for k, v in params.items())
        out.append(f"{label} {' '.join(nets)} {model} {keep}")
        live.update(nets)
    for nets, _, _, line in kept_resistors:
        out.append(line)
        live.update(nets)
    for units in wanted.values():
        for label, nets, model, params in units:
            params = dict(params, pre_layout=str(pre_layout))
            keep = " ".join(f"{k}={v}" for k, v in params.items())
            out.append(f"{label} {' '.join(nets)} {model} {keep}")
            live.update(nets)
    for nets, line in others:
        out.append(line)
        live.update(nets)

    kept = dropped = 0.0
    for first, second, line in capacitors:
        words = line.split()
        farads = value(words[3])
        for one, one_share in moved.get(first, [(first, 1.0)]):
            for two, two_share in moved.get(second, [(second, 1.0)]):
                share = farads * one_share * two_share
                if one == two or one not in live or two not in live:
                    dropped += share
                elif (one, two) == (first, second):
                    out.append(line)
                    kept += share
                else:
                    suffix = f"_{len(out)}"
                    out.append(f"{words[0]}{suffix} {one} {two} {share:.6g}")
                    kept += share
    out.append(".ends")
    summary = {"units": sum(len(u) for u in wanted.values()) + len(merged_resistors),
               "fingers_merged": len(drawn), "dummies": dummies,
               "kept_ff": kept * 1e15, "dropped_ff": dropped * 1e15}
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("--schematic", required=True, nargs="+", help="the cell's file, then its children's")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--pre-layout", type=int, choices=(0, 1), default=PRE_LAYOUT,
                        help="the kit's pre_layout flag on every merged MOS (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        schematic = ""
        for path in args.schematic:
            with open(path) as text:
                schematic += text.read() + "\n"
        with open(args.extracted) as text:
            extracted = text.read()
        netlist, summary = merge(schematic, extracted, args.cell, args.pre_layout)
    except (OSError, NetlistError, KeyError) as error:
        print(f"merge_units: {args.cell}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as out:
        out.write(netlist)
    print(f"{args.cell}: {summary['units']} schematic units, {summary['dummies']} dummies dropped, "
          f"{summary['kept_ff']:.1f} fF kept, {summary['dropped_ff']:.1f} fF on dead nets dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
