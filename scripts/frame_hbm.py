#!/usr/bin/env python3
"""HBM PS on the extracted pad frame, with every drawn path element where it lies on the chip.

The frame's extraction holds capacitance only, so pad_primary's rails, the straps and the
clamp's rails are one net each. We give each child's view of PAD, VDD and VSS its own node,
join the nodes through the elements of circuits/discharge_paths.sp, then run the PS deck and
the HBM post script on it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import merge_units as mu  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELL = "pad_frame"
SCHEMATICS = ["circuits/pad_frame.sp", "circuits/pad_primary.sp", "circuits/clamp.sp"]

# each child's view of the frame's nets, by the child's cell
VIEWS = {
    "pad_primary": {"pad": "path_pad_strap", "vdd": "path_d1p_rail", "vss": "path_d1n_rail"},
    "clamp": {"vdd": "path_clamp_vdd", "vss": "path_clamp_vss"},
}
# path elements of circuits/discharge_paths.sp and the nodes they join, as on the chip
ELEMENTS = [
    ("feed", "pad", "path_pad_strap"),
    ("vdd_strap", "vdd", "path_vdd_spine"),
    ("pad_to_vdd", "path_vdd_spine", "path_d1p_rail"),
    ("vss_strap", "path_vss_spine", "vss"),
    ("vss_to_pad", "path_d1n_rail", "path_vss_spine"),
    ("clamp_vdd", "vdd", "path_clamp_vdd"),
    ("clamp_vss", "path_clamp_vss", "vss"),
]

DECK = """\
* HBM PS on the pad frame alone, every drawn path in
.include {header}
.include {frame}
.include {root}/circuits/discharge_paths.sp
.include {root}/benches/hbm_tester.sp

* unpowered frame, VSS on the tester ground, VDD floating
Xdut pad vdd vss pad_frame
Xzap pad 0 hbm_tester vzap={{vesd}}
Vground vss 0 0
Rfloat_vdd vdd 0 1G

.control
set num_threads=1
save all
tran 1n 2u uic
write hbm.raw
listing e > expanded.txt
.endc
.end
"""


class FrameError(Exception):
    pass


def instances(schematic_text):
    """Child instances of the frame: label, its cell, and the kit models it holds."""
    found = mu.subcircuits(schematic_text)
    if CELL not in found:
        raise FrameError(f"the schematic has no subcircuit {CELL}")
    out = {}
    for line in found[CELL][2]:
        if line[0].lower() != "x":
            continue
        label, nets, model, _ = mu.device(line)
        if model not in VIEWS:
            raise FrameError(f"{label}: the frame holds {model}, which has no view of the frame's nets")
        models = {unit[2] for unit in mu.flatten(found, model)}
        out[label.lower()] = (model, models)
    for one in out:
        for two in out:
            if one != two and two.startswith(one + "_"):
                raise FrameError(f"instance names {one} and {two} cannot be told apart")
    return found[CELL][1], out


def owner(label, model, children):
    """The child instance an extracted device belongs to: by its merged label, else by its model."""
    lower = label.lower()
    for name in children:
        if lower.startswith(name + "_"):
            return name
    holders = [name for name, (_, models) in children.items() if model in models]
    if len(holders) == 1:
        return holders[0]
    return None


def rewrite(netlist_text, schematic_text):
    """The frame's subcircuit with each child on its own view of the ports and the path elements between."""
    schematic_ports, children = instances(schematic_text)
    name, ports, body = mu.subcircuit(netlist_text, CELL)
    ports = [p.lower() for p in ports]
    if ports != [p.lower() for p in schematic_ports]:
        raise FrameError(f"ports {ports} against the schematic's {schematic_ports}")
    nodes = {node for _, one, two in ELEMENTS for node in (one, two)} - set(ports)

    lines = []
    used = set()
    inner = {child: child + "_" for child in children}
    for line in body:
        words = line.split()
        kind = line[0].lower()
        if kind == "x":
            label, nets, model, params = mu.device(line)
            child = owner(label, model, children)
            touched = [net for net in nets if net in ports]
            if child is None:
                if touched:
                    raise FrameError(f"{label} ({model}) on {touched} belongs to no child of the frame")
                mapped = nets
            else:
                view = VIEWS[children[child][0]]
                if any(net not in view for net in touched):
                    raise FrameError(f"{label} of {child} touches {touched}, outside its cell's ports")
                mapped = [view.get(net, net) if net in ports else net for net in nets]
            used.update(nets)
            text = " ".join(f"{key}={value}" for key, value in params.items())
            lines.append(f"{words[0]} {' '.join(mapped)} {model} {text}".rstrip())
        elif kind == "c":
            if len(words) < 4:
                raise FrameError(f"capacitor with too few fields: {line!r}")
            one, two = words[1].lower(), words[2].lower()
            used.update((one, two))
            # a rail capacitor of a child's inner net goes to that child's own rail
            for child, prefix in inner.items():
                view = VIEWS[children[child][0]]
                if one.startswith(prefix) and two in view:
                    two = view[two]
                elif two.startswith(prefix) and one in view:
                    one = view[one]
            lines.append(" ".join([words[0], one, two] + words[3:]))
        elif kind == "r":
            if len(words) < 4:
                raise FrameError(f"resistor with too few fields: {line!r}")
            if {words[1].lower(), words[2].lower()} & set(ports):
                raise FrameError(f"an extracted resistor on a port: {line!r}")
            used.update((words[1].lower(), words[2].lower()))
            lines.append(line)
        else:
            raise FrameError(f"unexpected element: {line!r}")

    clash = nodes & used
    if clash:
        raise FrameError(f"the extraction already has nets named {sorted(clash)}")
    out = [f"* {CELL} from its extraction, each child on its own side of the drawn paths",
           f".subckt {name} {' '.join(ports)}"]
    for element, one, two in ELEMENTS:
        out.append(f"Rpath_{element} {one} {two} {{r_{element}}} tc1={{tc_{element}}}")
    out += lines
    out.append(".ends")
    return "\n".join(out) + "\n"


def env(name):
    value = os.environ.get(name)
    if not value:
        raise FrameError(f"{name} is not set")
    return value


def spiceinit(run):
    """The kit's .spiceinit with its OSDI paths made absolute."""
    pdk_root = env("PDK_ROOT")
    text = (Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (run / ".spiceinit").write_text(text.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2"))


def main():
    try:
        run = Path(env("SIGNOFF_DIR"))
        header = Path(env("SIGNOFF_HEADER"))
        netlist = Path(env("SIGNOFF_NETLIST")).read_text()
        if not re.search(r"^\.param\s+vesd\s*=", header.read_text(), re.I | re.M):
            raise FrameError("the corner's header sets no vesd; give the row at = {vesd = ...}")
        schematic = "\n".join((ROOT / path).read_text() for path in SCHEMATICS)

        (run / "frame.spice").write_text(rewrite(netlist, schematic))
        (run / "frame_ps.sp").write_text(DECK.format(header=header, frame="frame.spice", root=ROOT))
        spiceinit(run)
        result = subprocess.run(["ngspice", "-b", "frame_ps.sp"], cwd=run, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
        (run / "frame_ps.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
            raise FrameError(f"ngspice failed (exit {result.returncode}), see {run / 'frame_ps.log'}")

        post = subprocess.run([sys.executable, str(ROOT / "scripts" / "hbm_post.py"), "--hv-only"],
                              cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(run)))
        if post.returncode != 0:
            raise FrameError(post.stderr.strip() or "the post script failed")
    except (FrameError, mu.NetlistError, OSError) as error:
        print(f"frame_hbm: {error}", file=sys.stderr)
        return 1
    print(post.stdout, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
