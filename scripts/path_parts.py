"""Discharge-path elements with their first-order temperature coefficients."""

from collections import namedtuple

import path_resistance as pr

Part = namedtuple("Part", "ohm tc1_ppm")


def strap(metal, length_um, width_um, parallel=1):
    return Part(pr.strap_ohm(metal, length_um, width_um, parallel), pr.TC1_PPM[metal])


def cuts(cut, count):
    return Part(pr.cuts_ohm(cut, count), pr.TC1_PPM[cut])


def scaled(part, factor):
    if factor <= 0:
        raise ValueError(f"bad factor {factor}")
    return Part(part.ohm * factor, part.tc1_ppm)


def _checked(parts):
    if not parts:
        raise ValueError("no parts")
    for part in parts:
        if not part.ohm > 0:
            raise ValueError(f"bad part {part}")
    return parts


# Both combinations are exact to first order in temperature: in series the
# coefficients weight by resistance, side by side by conductance.

def series(*parts):
    parts = _checked(parts)
    ohm = sum(part.ohm for part in parts)
    return Part(ohm, sum(part.ohm * part.tc1_ppm for part in parts) / ohm)


def parallel(*parts):
    parts = _checked(parts)
    siemens = sum(1 / part.ohm for part in parts)
    return Part(1 / siemens, sum(part.tc1_ppm / part.ohm for part in parts) / siemens)


def layers(metals, length_um, width_um, parallel_count=1):
    """Several metals over one run, tied along it."""
    return parallel(*[strap(metal, length_um, width_um, parallel_count) for metal in metals])
