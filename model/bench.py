"""Model bench: block runs at the corner signoff gives, the model fitted to them and checked against the ac deck."""

import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import faiwick  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 200
MC_SEED = 1
OFFSET_COPIES = 40
OFFSET_SEED = 7
FIT_BAND = (1e2, 1e9)  # Hz: the OTA fit, well past the loop's crossing near 100 MHz
LUMP_FREQUENCY = 10e6  # Hz: capacitances read where the channel's bandwidth lies

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set")
    return value


# ---------------------------------------------------------------- reading runs


def parse_figures(text, names):
    """The values of 'name = number' lines; every name must appear once with a number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def read_columns(path, vectors):
    """A wrdata file of `vectors` vectors: the scale and one column a vector.

    wrdata writes the scale before every vector, so a row holds 2 * vectors
    numbers; the scale columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no output file {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * vectors:
            raise BenchError(f"{path.name} line {number}: {len(words)} columns, not {2 * vectors}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a number") from None
    if len(rows) < 2:
        raise BenchError(f"{path.name}: fewer than two rows")
    data = np.array(rows)
    scale = data[:, 0]
    if not np.allclose(data[:, 0::2], scale[:, None], rtol=1e-9, atol=0):
        raise BenchError(f"{path.name}: the scale columns differ")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value is not finite")
    return scale, data[:, 1::2]


# ---------------------------------------------------------------- decks


def with_sections(header, **sections):
    """The corner header with library sections swapped: mos_lv, mos_hv, res, cap -> section name."""
    files = {"mos_lv": "cornerMOSlv.lib", "mos_hv": "cornerMOShv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
    lines = header.splitlines()
    for key, section in sections.items():
        hits = [k for k, line in enumerate(lines) if line.lower().startswith(".lib") and line.split()[1].endswith(files[key])]
        if len(hits) != 1:
            raise BenchError(f"header: {len(hits)} .lib lines for {files[key]}")
        words = lines[hits[0]].split()
        lines[hits[0]] = f"{words[0]} {words[1]} {section}"
    return "\n".join(lines) + "\n"


def with_seed(header, seed):
    lines = header.splitlines()
    hits = [k for k, line in enumerate(lines) if re.match(r"\.option\s.*\bseed=\d+", line, re.I)]
    if len(hits) != 1:
        raise BenchError(f"header: {len(hits)} .option lines with a seed")
    lines[hits[0]] = re.sub(r"\bseed=\d+", f"seed={seed}", lines[hits[0]])
    return "\n".join(lines) + "\n"


def subckt_lines(path, name):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    lines = Path(path).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise BenchError(f"{path}: {len(starts)} definitions of {name}")
    for end in range(starts[0], len(lines)):
        if lines[end].split()[:1] == [".ends"]:
            return lines[starts[0] : end + 1]
    raise BenchError(f"{path}: {name} has no .ends")


def element(lines, name):
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} lines for element {name}")
    return hits[0]


def channel_variant(suffix, tia_edit, top_ports="", tia_ports=""):
    """faiwick and tia renamed with a suffix, the tia body edited, ports added to both."""
    tia = tia_edit(subckt_lines(ROOT / "circuits/tia.sp", "tia"))
    top = subckt_lines(ROOT / "circuits/faiwick.sp", "faiwick")
    tia[0] = tia[0].replace(".subckt tia ", f".subckt tia_{suffix} ", 1) + tia_ports
    top[0] = top[0].replace(".subckt faiwick ", f".subckt faiwick_{suffix} ", 1) + top_ports
    k = element(top, "Xtia")
    words = top[k].split()
    if words[-1] != "tia":
        raise BenchError("faiwick: Xtia does not name tia")
    top[k] = " ".join(words[:-1] + tia_ports.split() + [f"tia_{suffix}"])
    return "\n".join(tia + [""] + top) + "\n"


def open_loop_cells():
    """The channel with the OTA's inverting input taken off GATE: 1 GH keeps the DC loop, 1 F brings the drive."""

    def edit(tia):
        k = element(tia, "Xota")
        words = tia[k].split()
        if words[2] != "GATE":
            raise BenchError("tia: Xota's inverting input is not GATE")
        words[2] = "GATE_OTA"
        tia[k] = " ".join(words)
        tia.insert(-1, "Lbreak GATE GATE_OTA 1G")
        tia.insert(-1, "Cbreak GATE_OTA INJ 1")
        return tia

    return channel_variant("open", edit, top_ports=" INJ", tia_ports=" INJ")


def network_cells():
    """The channel with the OTA taken out and GATE brought out as a port."""

    def edit(tia):
        del tia[element(tia, "Xota")]
        return tia

    return channel_variant("net", edit, top_ports=" GATE")


SUPPLIES = """\
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 100
Rss vss 0 0.1
"""


def includes(header_path, netlist):
    return f".include {header_path}\n.include {netlist}\n"


def open_loop_deck(header_path, netlist, noise):
    noise_lines = (
        "noise v(out) vinj dec 20 1k 10meg\n"
        "setplot noise1\n"
        "wrdata en.txt inoise_spectrum\n"
        if noise
        else ""
    )
    return f"""* model: OTA open loop on its real load
{includes(header_path, netlist)}.include open_loop_cells.sp
.include {ROOT}/circuits/ota.sp
.include {ROOT}/circuits/pad_network.sp

{SUPPLIES}
* photodiode at 10 uA as in the ac deck, ADC load
Iph pad vss dc 10u
Cpd pad vss 2p
Cload out vss 2p

* drive through the 1 F coupling capacitor
Vinj inj 0 dc 0 ac 1

Xdut pad out vref vdd vss inj faiwick_open

.control
set num_threads=1
op
let vout_dc = v(out)
echo vout_dc = $&vout_dc
ac dec 40 {FIT_BAND[0]:g} {FIT_BAND[1]:g}
let a = -v(out) / v(xdut.xtia.gate_ota)
let y = -i(vinj) / v(xdut.xtia.gate_ota)
let a_re = real(a)
let a_im = imag(a)
let y_re = real(y)
let y_im = imag(y)
wrdata open_loop.txt a_re a_im y_re y_im
{noise_lines}.endc
.end
"""


# admittances at LUMP_FREQUENCY: name, source current, sign (a held source's current is what reaches it)
ADMITTANCES = [
    ("y_in", "i(vp1)", "-"),  # into SUM, everything else held
    ("y_so", "i(vo1)", ""),  # SUM to OUT
    ("y_sg", "i(vg1)", ""),  # SUM to GATE
    ("y_os", "i(vp2)", ""),  # OUT to SUM
    ("y_gg", "i(vg3)", "-"),  # into GATE
    ("y_gs", "i(vp3)", ""),  # GATE to SUM
]
ADMITTANCE_FIGURES = [f"{name}_{part}" for name, _, _ in ADMITTANCES for part in ["re", "im"]]


def network_deck(header_path, netlist):
    admittance_lines = "\n".join(
        f"let {name}_{part} = {function}({sign}{current})\necho {name}_{part} = $&{name}_{part}"
        for name, current, sign in ADMITTANCES
        for part, function in [("re", "real"), ("im", "imag")]
    )
    copies = []
    for k, driven in enumerate(["pad", "out", "gate"], 1):
        ac = {name: (" ac 1" if name == driven else "") for name in ["pad", "out", "gate"]}
        copies.append(
            f"""* copy {k}: {driven.upper()} driven
Vp{k} pad{k} 0 dc {{vref}}{ac['pad']}
Vo{k} out{k} 0 dc {{vref}}{ac['out']}
Vg{k} gate{k} 0 dc {{vref}}{ac['gate']}
Cpd{k} pad{k} vss 2p
X{k} pad{k} out{k} vref vdd vss gate{k} faiwick_net
"""
        )
    return f"""* model: RF, CF, C_sum, RS, C at GATE and leakage, the OTA taken out
{includes(header_path, netlist)}.include network_cells.sp
.include {ROOT}/circuits/pad_network.sp

{SUPPLIES}
{"".join(copies)}
.control
set num_threads=1
op
* leakage drawn out of SUM and GATE by the protection, everything held at VREF
let i_leak = -i(vp1) - i(vg1)
echo i_leak = $&i_leak
ac lin 1 {LUMP_FREQUENCY:g} {LUMP_FREQUENCY:g}
{admittance_lines}
.endc
.end
"""


def feedback_elements():
    """XRF and XCF as circuits/tia.sp gives them, on nodes out, sum and the substrate 0."""
    tia = subckt_lines(ROOT / "circuits/tia.sp", "tia")
    nets = {"OUT": "out", "SUM": "sum", "VSS": "0"}
    lines = []
    for name in ["XRF", "XCF"]:
        words = tia[element(tia, name)].split()
        lines.append(" ".join([words[0]] + [nets.get(word, word) for word in words[1:]]))
    return "\n".join(lines) + "\n"


def spread_deck(header_path):
    return f"""* model: RF and CF alone
.include {header_path}

Vo out 0 dc 0.45 ac 1
Vs sum 0 dc 0.35
{feedback_elements()}
.control
set num_threads=1
op
let rf = 0.1 / i(vs)
echo rf = $&rf
ac lin 1 {LUMP_FREQUENCY:g} {LUMP_FREQUENCY:g}
let cf = imag(i(vs)) / (2 * pi * {LUMP_FREQUENCY:g})
echo cf = $&cf
.endc
.end
"""


def offset_deck(header_path, netlist):
    followers = "\n".join(f"Xo{k} vref o{k} o{k} pb vdd 0 ota" for k in range(OFFSET_COPIES))
    echoes = "\n".join(f"let d{k} = v(o{k}) - v(vref)\necho vos_{k} = $&d{k}" for k in range(OFFSET_COPIES))
    return f"""* model: OTA offset with mismatch, {OFFSET_COPIES} followers on one bias
{includes(header_path, netlist)}.include {ROOT}/circuits/ota.sp

Vdd vdd 0 {{vdd}}
Vref vref 0 {{vref}}
Xbias pb vdd 0 bias
{followers}

.control
set num_threads=1
op
let idd = -i(vdd)
echo idd = $&idd
{echoes}
.endc
.end
"""


def ac_deck(header_path, netlist):
    body = (ROOT / "benches/ac.sp").read_text().replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    return f"{title}\n{includes(header_path, netlist)}{rest}"


def channel_from_json(data):
    """The fitted channel as model.json of a model run holds it."""
    ota = faiwick.Ota(
        a0=data["a0"],
        p1=2 * np.pi * data["p1_hz"],
        p2=2 * np.pi * data["p2_hz"],
        z=np.inf if data["z_hz"] is None else 2 * np.pi * data["z_hz"],
    )
    return faiwick.Channel(
        ota=ota, rf=data["rf_ohm"], cf=data["cf_f"], c_sum=data["c_sum_f"], rs=data["rs_ohm"],
        c_g=data["c_ota_f"] + data["c_gate_f"], temp_c=data["temp_c"],
    )


def read_limits(path=ROOT / "signoff/faiwick.limits.toml"):
    """The bandwidth, peaking and offset rows of the specification, as the Monte Carlo judges them."""
    rows = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text())["spec"]}
    return faiwick.Limits(
        bw_min_hz=rows["bandwidth"]["min"] * 1e6,
        peaking_max_db=rows["peaking"]["max"],
        offset_max_v=min(-rows["offset_mismatch"]["min"], rows["offset_mismatch"]["max"]) * 1e-3,
    )


# ---------------------------------------------------------------- running


def spiceinit(run):
    """The kit's .spiceinit with its OSDI paths made absolute."""
    pdk_root = env("PDK_ROOT")
    text = (Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    text = text.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
    (run / ".spiceinit").write_text(text)


def ngspice(run, name, deck):
    (run / f"{name}.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"],
        cwd=run,
        capture_output=True,
        text=True,
        env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
    )
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}), see {name}.log")
    return result.stdout


def open_loop(run, header_path, netlist, tag, noise):
    ngspice(run, f"open_loop_{tag}", open_loop_deck(header_path, netlist, noise))
    os.replace(run / "open_loop.txt", run / f"open_loop_{tag}.txt")
    f, columns = read_columns(run / f"open_loop_{tag}.txt", 4)
    ota, rms = faiwick.fit_ota(f, columns[:, 0] + 1j * columns[:, 1])
    return f, columns[:, 2] + 1j * columns[:, 3], ota, rms


def lump(f, admittance, at):
    """Capacitance of an admittance at one frequency of its grid (interpolated)."""
    c = admittance.imag / (2 * np.pi * f)
    return float(np.interp(np.log(at), np.log(f), c))


def main():
    run = Path(env("SIGNOFF_DIR"))
    header_path = Path(env("SIGNOFF_HEADER"))
    header = header_path.read_text()
    netlist = env("SIGNOFF_NETLIST")
    temp = float(env("SIGNOFF_TEMP"))
    process = env("SIGNOFF_PROCESS")
    spiceinit(run)

    # OTA open loop at the corner, with noise; and at ss and ff for the spread of f_u
    (run / "open_loop_cells.sp").write_text(open_loop_cells())
    f, y_ota, ota, fit_rms = open_loop(run, header_path, netlist, process, noise=True)
    unity = {process: ota.unity_frequency()}
    for other in ["ss", "ff"]:
        if other not in unity:
            shifted = run / f"header_{other}.spice"
            shifted.write_text(with_sections(header, mos_lv=f"mos_{other}", mos_hv=f"mos_{other}"))
            unity[other] = open_loop(run, shifted, netlist, other, noise=False)[2].unity_frequency()
    c_ota = lump(f, y_ota, LUMP_FREQUENCY)
    f_noise, en = read_columns(run / "en.txt", 1)
    en = en[:, 0]

    # passive network: RF, CF, C_sum, RS, C at GATE, leakage
    (run / "network_cells.sp").write_text(network_cells())
    y = parse_figures(
        ngspice(run, "network", network_deck(header_path, netlist)),
        ["i_leak"] + ADMITTANCE_FIGURES,
    )
    w = 2 * np.pi * LUMP_FREQUENCY
    rf = 1 / y["y_os_re"]
    cf = y["y_os_im"] / w
    c_sum = (y["y_in_im"] - y["y_so_im"] - y["y_sg_im"]) / w
    rs = 1 / y["y_gs_re"]
    c_gate = (y["y_gg_im"] - y["y_gs_im"]) / w
    for name, value in [("RF", rf), ("CF", cf), ("C_sum", c_sum), ("RS", rs), ("C at GATE", c_gate), ("OTA input", c_ota)]:
        if not value > 0:
            raise BenchError(f"{name} reads {value:g}: not a positive value")

    # process spread of RF and CF from the resistor and capacitor sections
    spread_values = {}
    for edge in ["bcs", "wcs"]:
        path = run / f"header_{edge}.spice"
        path.write_text(with_sections(header, res=f"res_{edge}", cap=f"cap_{edge}"))
        spread_values[edge] = parse_figures(ngspice(run, f"spread_{edge}", spread_deck(path)), ["rf", "cf"])

    # offset of the OTA with mismatch of the pair and mirror
    path = run / "header_mismatch.spice"
    path.write_text(with_seed(with_sections(header, mos_lv=f"mos_{process}_mismatch"), OFFSET_SEED))
    names = [f"vos_{k}" for k in range(OFFSET_COPIES)]
    offsets = parse_figures(ngspice(run, "offset", offset_deck(path, netlist)), names + ["idd"])
    v_os = np.array([offsets[name] for name in names])
    if np.any(np.abs(v_os) > 0.2) or offsets["idd"] < OFFSET_COPIES * 0.2e-3:
        raise BenchError("offset: a follower is not in its operating point, see offset.log")

    # the transistors' own ac deck at this corner
    transistors = parse_figures(ngspice(run, "ac", ac_deck(header_path, netlist)), ["zt_kohm", "bw_mhz", "peaking_db"])

    channel = faiwick.Channel(ota=ota, rf=rf, cf=cf, c_sum=c_sum, rs=rs, c_g=c_ota + c_gate, temp_c=temp)
    fig = faiwick.figures(channel)
    noise = faiwick.integrated_noise(channel, f_noise, en)
    bw_error = 100 * abs(fig.bw_hz / 1e6 - transistors["bw_mhz"]) / transistors["bw_mhz"]

    limits = read_limits()
    spread = faiwick.Spread(
        rf_rel=abs(spread_values["bcs"]["rf"] - spread_values["wcs"]["rf"]) / (6 * rf),
        cf_rel=abs(spread_values["bcs"]["cf"] - spread_values["wcs"]["cf"]) / (6 * cf),
        fu_rel=abs(unity["ff"] - unity["ss"]) / (6 * unity[process]),
        v_os_mean=float(np.mean(v_os)),
        v_os_sigma=float(np.std(v_os, ddof=1)),
        i_leak=y["i_leak"],
    )
    samples, passed = faiwick.monte_carlo(channel, spread, limits, samples=SAMPLES, seed=MC_SEED)

    with open(run / "mc_samples.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["sample", "bw_mhz", "peaking_db", "offset_mv", "zt_kohm", "pass"])
        for k, (bw, peak, offset, zt, ok) in enumerate(samples):
            writer.writerow([k, f"{bw / 1e6:.4f}", f"{peak:.4f}", f"{offset * 1e3:.4f}", f"{zt / 1e3:.4f}", int(ok)])
    parameters = {
        "corner": env("SIGNOFF_CORNER"),
        "temp_c": temp,
        "a0": ota.a0, "p1_hz": ota.p1 / (2 * np.pi), "p2_hz": ota.p2 / (2 * np.pi), "z_hz": ota.z / (2 * np.pi),
        "fit_rms_log": fit_rms, "fu_hz": unity,
        "rf_ohm": rf, "cf_f": cf, "c_sum_f": c_sum, "rs_ohm": rs, "c_ota_f": c_ota, "c_gate_f": c_gate,
        "i_leak_a": y["i_leak"], "spread": spread.__dict__, "spread_runs": spread_values,
        "v_os_v": v_os.tolist(), "limits": limits.__dict__,
        "transistors": transistors,
        "model": {"zt_ohm": fig.zt_ohm, "bw_hz": fig.bw_hz, "peaking_db": fig.peaking_db,
                  "gain_error": fig.gain_error, "noise_a": noise},
    }
    (run / "model.json").write_text(json.dumps(parameters, indent=1, default=lambda v: None if math.isinf(v) else v))

    print(f"a0 = {ota.a0:.6g}")
    print(f"p1_hz = {ota.p1 / (2 * np.pi):.6g}")
    print(f"p2_hz = {ota.p2 / (2 * np.pi):.6g}")
    print(f"z_hz = {ota.z / (2 * np.pi):.6g}")
    print(f"fit_rms = {fit_rms:.4g}")
    print(f"fu_mhz = {unity[process] / 1e6:.4g}")
    print(f"rf_kohm = {rf / 1e3:.5g}")
    print(f"cf_ff = {cf * 1e15:.5g}")
    print(f"c_sum_ff = {c_sum * 1e15:.5g}")
    print(f"rs_ohm = {rs:.5g}")
    print(f"c_gate_ff = {(c_ota + c_gate) * 1e15:.5g}")
    print(f"i_leak_na = {y['i_leak'] * 1e9:.5g}")
    print(f"zt_model_kohm = {fig.zt_ohm / 1e3:.5g}")
    print(f"gain_error_ppm = {fig.gain_error * 1e6:.4g}")
    print(f"peaking_model_db = {fig.peaking_db:.4g}")
    print(f"noise_model_na = {noise * 1e9:.4g}")
    print(f"offset_mean_mv = {spread.v_os_mean * 1e3:.4g}")
    print(f"offset_sigma_mv = {spread.v_os_sigma * 1e3:.4g}")
    print(f"bw_model_mhz = {fig.bw_hz / 1e6:.5g}")
    print(f"bw_ac_mhz = {transistors['bw_mhz']:.5g}")
    print(f"bw_error_pct = {bw_error:.4g}")
    print(f"mc_pass = {passed}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
