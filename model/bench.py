"""Model bench: block runs at the corner signoff gives, the model fitted to them, checked against the ac deck and drawn with mismatch."""

import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import faiwick  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 200
MC_SEED = 1
MISMATCH_SAMPLES = 40  # seeds 1 to 40
FIT_RMS_MAX = 0.1  # log error of the OTA fit; the nominal fits read about 0.02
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


# the corner libraries that carry a mismatch section; the diode library has none
MISMATCH_LIBRARIES = ["cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib"]


def with_mismatch(header):
    """The corner header with each corner library's section swapped for its mismatch section."""
    lines = header.splitlines()
    for library in MISMATCH_LIBRARIES:
        hits = [k for k, line in enumerate(lines) if line.lower().startswith(".lib") and line.split()[1].endswith(library)]
        if len(hits) != 1:
            raise BenchError(f"header: {len(hits)} .lib lines for {library}")
        words = lines[hits[0]].split()
        if len(words) != 3 or words[2].endswith("_mismatch"):
            raise BenchError(f"header: unexpected section line for {library}: {lines[hits[0]]}")
        lines[hits[0]] = f"{words[0]} {words[1]} {words[2]}_mismatch"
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


# circuit files under the channel's copies, beside the cells that signoff gives
CHANNEL_FILES = [
    "circuits/ota.sp",
    "circuits/pad_network.sp",
    "circuits/discharge_paths.sp",
]


def channel_includes(header_path, netlist, cells):
    lines = [header_path, netlist, cells] + [ROOT / name for name in CHANNEL_FILES]
    return "".join(f".include {line}\n" for line in lines)


def feedback_elements(nets):
    """XRF and XCF as circuits/tia.sp gives them, on the nets given for OUT, SUM and VSS."""
    tia = subckt_lines(ROOT / "circuits/tia.sp", "tia")
    lines = []
    for name in ["XRF", "XCF"]:
        words = tia[element(tia, name)].split()
        lines.append(" ".join([words[0]] + [nets.get(word, word) for word in words[1:]]))
    return "\n".join(lines) + "\n"


def open_loop_deck(header_path, netlist, tag, noise):
    noise_lines = (
        "noise v(out) vinj dec 20 1k 10meg\n"
        "setplot previous\n"
        "wrdata en.txt inoise_spectrum\n"
        if noise
        else ""
    )
    return f"""* model: OTA open loop on its real load, with RF and CF alone beside it
{channel_includes(header_path, netlist, "open_loop_cells.sp")}
{SUPPLIES}
* photodiode dark for the offset, then at 10 uA as in the ac deck
Iph pad vss dc 0
Cpd pad vss 2p
Cload out vss 2p

* drive through the 1 F coupling capacitor
Vinj inj 0 dc 0 ac 1

Xdut pad out vref vdd vss inj faiwick_open

* RF and CF alone, OUT side at 0.45 V and SUM side at 0.35 V
Vfo fb_out 0 dc 0.45 ac 1
Vfs fb_sum 0 dc 0.35
{feedback_elements({"OUT": "fb_out", "SUM": "fb_sum", "VSS": "0"})}
.control
set num_threads=1
op
let v_os = v(xdut.xtia.gate_ota) - v(vref)
let idd = -i(vdd)
let rf = 0.1 / i(vfs)
echo v_os = $&v_os
echo idd = $&idd
echo rf = $&rf
alter iph dc = 10u
op
let vout_10ua = v(out) - v(vref)
echo vout_10ua = $&vout_10ua
ac dec 40 {FIT_BAND[0]:g} {FIT_BAND[1]:g}
let a = -v(out) / v(xdut.xtia.gate_ota)
let y = -i(vinj) / v(xdut.xtia.gate_ota)
let a_re = real(a)
let a_im = imag(a)
let y_re = real(y)
let y_im = imag(y)
wrdata {tag}.txt a_re a_im y_re y_im
ac lin 1 {LUMP_FREQUENCY:g} {LUMP_FREQUENCY:g}
let cf = imag(i(vfs)) / (2 * pi * {LUMP_FREQUENCY:g})
echo cf = $&cf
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
{channel_includes(header_path, netlist, "network_cells.sp")}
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


def ac_deck(header_path, netlist):
    body = (ROOT / "benches/ac.sp").read_text().replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header_path}\n.include {netlist}\n{rest}"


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


@dataclass(frozen=True)
class OpenLoop:
    """One open-loop run: the OTA fitted, its input admittance, RF and CF alone, offset and supply."""

    f: np.ndarray
    y_ota: np.ndarray
    ota: faiwick.Ota
    fit_rms: float
    v_os: float
    idd: float
    rf: float
    cf: float
    vout_10ua: float


OPEN_LOOP_FIGURES = ["v_os", "idd", "rf", "cf", "vout_10ua"]


def open_loop(run, header_path, netlist, tag, noise=False):
    output = run / f"{tag}.txt"
    output.unlink(missing_ok=True)
    text = ngspice(run, tag, open_loop_deck(header_path, netlist, tag, noise))
    try:
        printed = parse_figures(text, OPEN_LOOP_FIGURES)
    except BenchError as error:
        raise BenchError(f"{tag}: {error}") from None
    f, columns = read_columns(output, 4)
    ota, rms = faiwick.fit_ota(f, columns[:, 0] + 1j * columns[:, 1])
    if rms > FIT_RMS_MAX:
        raise BenchError(f"{tag}: the OTA fit is off by {rms:.3g} rms in log, more than {FIT_RMS_MAX}")
    if not (printed["rf"] > 0 and printed["cf"] > 0) or abs(printed["v_os"]) > 0.2:
        raise BenchError(f"{tag}: RF, CF or the offset is out of any sense, see {tag}.log")
    return OpenLoop(f, columns[:, 2] + 1j * columns[:, 3], ota, rms, **printed)


def mismatch_samples(run, header, netlist, nominal, count=MISMATCH_SAMPLES):
    """count seeded open-loop runs with the corner's mismatch sections; any failed or odd run stops the bench."""
    mismatch = with_mismatch(header)
    samples = []
    for seed in range(1, count + 1):
        tag = f"open_loop_sample_{seed}"
        path = run / f"header_sample_{seed}.spice"
        path.write_text(with_seed(mismatch, seed))
        try:
            sample = open_loop(run, path, netlist, tag)
        except ValueError as error:
            raise BenchError(f"{tag}: {error}") from None
        # A self-biased loop can settle elsewhere in an operating point, so supply and output must stay near
        # nominal. The bias's own mismatch moves the supply by up to a fifth, so its bound is a factor of two.
        if not 0.5 < sample.idd / nominal.idd < 2 or abs(sample.vout_10ua / nominal.vout_10ua - 1) > 0.1:
            raise BenchError(
                f"{tag}: supply {sample.idd * 1e3:.4g} mA and output {sample.vout_10ua * 1e3:.4g} mV "
                f"against {nominal.idd * 1e3:.4g} mA and {nominal.vout_10ua * 1e3:.4g} mV nominal"
            )
        samples.append(sample)
    return samples


def lump(f, admittance, at):
    """Capacitance of an admittance at one frequency of its grid (interpolated)."""
    c = admittance.imag / (2 * np.pi * f)
    return float(np.interp(np.log(at), np.log(f), c))


def spread(values):
    values = np.asarray(values, dtype=float)
    return float(values.mean()), float(values.std(ddof=1))


def main():
    run = Path(env("SIGNOFF_DIR"))
    header_path = Path(env("SIGNOFF_HEADER"))
    header = header_path.read_text()
    netlist = env("SIGNOFF_NETLIST")
    temp = float(env("SIGNOFF_TEMP"))
    spiceinit(run)

    # OTA open loop at the corner, with noise
    (run / "open_loop_cells.sp").write_text(open_loop_cells())
    nominal = open_loop(run, header_path, netlist, "open_loop_nominal", noise=True)
    ota = nominal.ota
    c_ota = lump(nominal.f, nominal.y_ota, LUMP_FREQUENCY)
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

    # the transistors' own ac deck at this corner
    transistors = parse_figures(ngspice(run, "ac", ac_deck(header_path, netlist)), ["zt_kohm", "bw_mhz", "peaking_db"])

    channel = faiwick.Channel(ota=ota, rf=rf, cf=cf, c_sum=c_sum, rs=rs, c_g=c_ota + c_gate, temp_c=temp)
    fig = faiwick.figures(channel)
    noise = faiwick.integrated_noise(channel, f_noise, en)
    bw_error = 100 * abs(fig.bw_hz / 1e6 - transistors["bw_mhz"]) / transistors["bw_mhz"]

    # local mismatch at this corner: RF and CF of each sample scaled onto the channel's own
    samples = mismatch_samples(run, header, netlist, nominal)
    zero_signs = {float(np.sign(sample.ota.z)) for sample in samples}
    if len(zero_signs) != 1:
        raise BenchError("the OTA's zero changes side between mismatch samples, so its logarithm cannot be drawn")
    vectors = [
        faiwick.parameter_vector(sample.ota, rf * sample.rf / nominal.rf, cf * sample.cf / nominal.cf, sample.v_os)
        for sample in samples
    ]
    mean, covariance = faiwick.normal_fit(vectors)
    limits = read_limits()
    drawn, passed = faiwick.monte_carlo(
        channel, mean, covariance, zero_signs.pop(), y["i_leak"], limits, samples=SAMPLES, seed=MC_SEED
    )

    unity = [sample.ota.unity_frequency() for sample in samples]
    with open(run / "mismatch_samples.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["seed", "a0", "p1_hz", "p2_hz", "z_hz", "fu_hz", "fit_rms", "rf_ohm", "cf_f", "v_os_v", "idd_a"])
        for seed, (sample, fu) in enumerate(zip(samples, unity), 1):
            ota_hz = [sample.ota.p1 / (2 * np.pi), sample.ota.p2 / (2 * np.pi), sample.ota.z / (2 * np.pi), fu]
            values = [sample.ota.a0, *ota_hz, sample.fit_rms, sample.rf, sample.cf, sample.v_os, sample.idd]
            writer.writerow([seed] + [f"{value:.6g}" for value in values])
    with open(run / "mc_samples.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["sample", "bw_mhz", "peaking_db", "offset_mv", "zt_kohm", "pass"])
        for k, (bw, peak, offset, zt, ok) in enumerate(drawn):
            writer.writerow([k, f"{bw / 1e6:.4f}", f"{peak:.4f}", f"{offset * 1e3:.4f}", f"{zt / 1e3:.4f}", int(ok)])

    v_os_mean, v_os_sigma = spread([sample.v_os for sample in samples])
    bw_mean, bw_sigma = spread([row[0] for row in drawn])
    peaking_mean, peaking_sigma = spread([row[1] for row in drawn])
    offset_mean, offset_sigma = spread([row[2] for row in drawn])
    parameters = {
        "corner": env("SIGNOFF_CORNER"),
        "temp_c": temp,
        "a0": ota.a0, "p1_hz": ota.p1 / (2 * np.pi), "p2_hz": ota.p2 / (2 * np.pi), "z_hz": ota.z / (2 * np.pi),
        "fit_rms_log": nominal.fit_rms, "fu_hz": ota.unity_frequency(),
        "rf_ohm": rf, "cf_f": cf, "c_sum_f": c_sum, "rs_ohm": rs, "c_ota_f": c_ota, "c_gate_f": c_gate,
        "i_leak_a": y["i_leak"], "limits": limits.__dict__,
        "mismatch": {
            "samples": len(samples), "parameters": faiwick.PARAMETERS,
            "mean": mean.tolist(), "covariance": covariance.tolist(),
        },
        "transistors": transistors,
        "model": {"zt_ohm": fig.zt_ohm, "bw_hz": fig.bw_hz, "peaking_db": fig.peaking_db,
                  "gain_error": fig.gain_error, "noise_a": noise},
    }
    (run / "model.json").write_text(json.dumps(parameters, indent=1, default=lambda v: None if math.isinf(v) else v))

    print(f"a0 = {ota.a0:.6g}")
    print(f"p1_hz = {ota.p1 / (2 * np.pi):.6g}")
    print(f"p2_hz = {ota.p2 / (2 * np.pi):.6g}")
    print(f"z_hz = {ota.z / (2 * np.pi):.6g}")
    print(f"fit_rms = {nominal.fit_rms:.4g}")
    print(f"fu_mhz = {ota.unity_frequency() / 1e6:.4g}")
    print(f"fu_sigma_pct = {100 * np.std(unity, ddof=1) / np.mean(unity):.4g}")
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
    print(f"offset_mean_mv = {v_os_mean * 1e3:.4g}")
    print(f"offset_sigma_mv = {v_os_sigma * 1e3:.4g}")
    print(f"bw_model_mhz = {fig.bw_hz / 1e6:.5g}")
    print(f"bw_ac_mhz = {transistors['bw_mhz']:.5g}")
    print(f"bw_error_pct = {bw_error:.4g}")
    print(f"mc_bw_mean_mhz = {bw_mean / 1e6:.5g}")
    print(f"mc_bw_sigma_mhz = {bw_sigma / 1e6:.4g}")
    print(f"mc_peaking_mean_db = {peaking_mean:.4g}")
    print(f"mc_peaking_sigma_db = {peaking_sigma:.4g}")
    print(f"mc_offset_mean_mv = {offset_mean * 1e3:.4g}")
    print(f"mc_offset_sigma_mv = {offset_sigma * 1e3:.4g}")
    print(f"mc_pass = {passed}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
