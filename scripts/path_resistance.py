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

# process specification, sheet resistance and thickness values: maximum sheet resistance
# (mOhm per square) and thickness (nm) of each metal
SHEET_MAX_MOHM = {
    "Metal1": 135,
    "Metal2": 103,
    "Metal3": 103,
    "Metal4": 103,
    "Metal5": 103,
    "TopMetal1": 21,
    "TopMetal2": 14.5,
}
THICKNESS_NM = {
    "Metal1": 420,
    "Metal2": 490,
    "Metal3": 490,
    "Metal4": 490,
    "Metal5": 490,
    "TopMetal1": 2000,
    "TopMetal2": 3000,
}

# first-order temperature coefficients in ppm/K about 27 C, from the same specification.
# It gives none for contacts and vias, so each cut takes the coefficient of the metal above it,
# the larger one at a hot corner.
TC1_PPM = {
    "Metal1": 3400,
    "Metal2": 3500,
    "Metal3": 3500,
    "Metal4": 3500,
    "Metal5": 3500,
    "TopMetal1": 3700,
    "TopMetal2": 3800,
    "Cont": 3400,
    "Via1": 3500,
    "Via2": 3500,
    "Via3": 3500,
    "Via4": 3500,
    "TopVia1": 3700,
    "TopVia2": 3800,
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
