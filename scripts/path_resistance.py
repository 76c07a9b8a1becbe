"""Resistance of a drawn discharge path from its squares and cuts.

Sheet and cut values are the worst ones of Magic's IHP extraction styles.
"""

# mOhm per square
SHEET_MOHM = {
    "Metal1": 135,
    "Metal2": 103,
    "Metal3": 103,
    "Metal4": 103,
    "Metal5": 103,
    "TopMetal1": 21,
    "TopMetal2": 15,
}

# Ohm per cut
CUT_OHM = {
    "Cont": 22.0,
    "Via1": 20.0,
    "Via2": 20.0,
    "Via3": 20.0,
    "Via4": 20.0,
    "TopVia1": 4.0,
    "TopVia2": 2.2,
}


def strap_ohm(metal, length_um, width_um, parallel=1):
    """A straight strap, or several equal ones side by side."""
    if metal not in SHEET_MOHM:
        raise KeyError(f"no sheet resistance for {metal}")
    if length_um < 0 or width_um <= 0 or parallel < 1:
        raise ValueError(f"bad strap {metal}: {length_um} x {width_um} um, {parallel} in parallel")
    return SHEET_MOHM[metal] * 1e-3 * length_um / width_um / parallel


def cuts_ohm(cut, count):
    """Equal cuts in parallel."""
    if cut not in CUT_OHM:
        raise KeyError(f"no cut resistance for {cut}")
    if count < 1:
        raise ValueError(f"{cut}: a path needs at least one cut, got {count}")
    return CUT_OHM[cut] / count


def series(*parts):
    return sum(parts)


def write_figures(path, figures):
    """name = value lines, the form the benches print."""
    with open(path, "w") as out:
        for name, value in figures.items():
            out.write(f"{name} = {value:.6g}\n")


def read_figures(path):
    figures = {}
    with open(path) as text:
        for number, line in enumerate(text, 1):
            if not line.strip():
                continue
            name, sep, value = line.partition("=")
            if not sep:
                raise ValueError(f"{path}:{number}: no '=' in {line.strip()!r}")
            figures[name.strip()] = float(value)
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures
