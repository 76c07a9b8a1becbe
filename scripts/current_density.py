"""Our ESD current-density budget for drawn metal and cuts, and the worst figure of each layer."""

import math

import path_resistance as pr

# adiabatic heating of a line from the hot corner to aluminium's melting point
HEAT_CAPACITY_J_M3K = 2.43e6
START_C = 105.0
MELT_C = 660.0
REFERENCE_C = 27.0

# an HBM pulse's I^2 integral equals its peak's over tau/2, tau = 150 ns
PULSE_S = 75e-9
SHARE = 0.25

# Every cut is held to Metal1's density. Metal1 has the highest mean resistivity in the
# stack, so its density is the lowest of all the metals and no cut gets more than the
# weakest line would.
CUT_DENSITY_METAL = "Metal1"
CUT_SIDE_UM = {
    "Cont": 0.16,
    "Via1": 0.19,
    "Via2": 0.19,
    "Via3": 0.19,
    "Via4": 0.19,
    "TopVia1": 0.42,
    "TopVia2": 0.9,
}


def mean_resistivity(metal):
    """Ohm m, averaged linearly from START_C to MELT_C."""
    if metal not in pr.SHEET_MAX_MOHM:
        raise KeyError(f"no sheet resistance for {metal}")
    at_reference = pr.SHEET_MAX_MOHM[metal] * 1e-3 * pr.THICKNESS_NM[metal] * 1e-9
    middle = (START_C + MELT_C) / 2
    return at_reference * (1 + pr.TC1_PPM[metal] * 1e-6 * (middle - REFERENCE_C))


def melting_density(metal):
    """A/m^2 that brings the line from START_C to its melting point within the pulse."""
    rise = MELT_C - START_C
    return math.sqrt(HEAT_CAPACITY_J_M3K * rise / (mean_resistivity(metal) * PULSE_S))


def line_budget(metal):
    """mA per um of width (A/m is 1e-3 mA/um)."""
    return SHARE * melting_density(metal) * pr.THICKNESS_NM[metal] * 1e-9 * 1e-3


def cut_budget(cut):
    """mA per cut."""
    if cut not in CUT_SIDE_UM:
        raise KeyError(f"no drawn size for {cut}")
    area_m2 = (CUT_SIDE_UM[cut] * 1e-6) ** 2
    return SHARE * melting_density(CUT_DENSITY_METAL) * area_m2 * 1e3


def budget(layer):
    return cut_budget(layer) if layer in CUT_SIDE_UM else line_budget(layer)


def unit(layer):
    return "ma_per_cut" if layer in CUT_SIDE_UM else "ma_per_um"


def conductance_shares(metals):
    """Share of a run's current on each of several metals of one width tied along it."""
    siemens = {metal: 1 / pr.SHEET_MOHM[metal] for metal in metals}
    total = sum(siemens.values())
    return {metal: value / total for metal, value in siemens.items()}


class Tally:
    """The worst current of each layer on a discharge path."""

    def __init__(self):
        self.worst = {}

    def _record(self, element, layer, figure):
        budget(layer)
        if figure is None or not figure >= 0 or math.isinf(figure):
            raise ValueError(f"{element}: bad figure {figure} on {layer}")
        if layer not in self.worst or figure > self.worst[layer][0]:
            self.worst[layer] = (figure, element)

    def line(self, element, metal, current_ma, width_um):
        if not width_um > 0:
            raise ValueError(f"{element}: bad width {width_um} um")
        self._record(element, metal, current_ma / width_um)

    def lines(self, element, metals, current_ma, width_um):
        """One run on several metals, shared by conductance."""
        for metal, share in conductance_shares(metals).items():
            self.line(element, metal, share * current_ma, width_um)

    def cuts(self, element, cut, current_ma, count, area_um2=None):
        """Current per cut, shared evenly; a cut of another area counts as its share of a standard one."""
        if count < 1:
            raise ValueError(f"{element}: {count} cuts")
        standard = CUT_SIDE_UM[cut] ** 2
        if area_um2 is not None and not area_um2 > 0:
            raise ValueError(f"{element}: bad cut area {area_um2} um2")
        self._record(element, cut, current_ma / count * standard / (area_um2 or standard))

    def figures(self):
        out = {}
        for layer in sorted(self.worst, key=order):
            name = f"{layer.lower()}_{unit(layer)}"
            out[name] = self.worst[layer][0]
            out[name.replace("_ma_", "_budget_ma_")] = budget(layer)
        return out

    def report(self):
        rows = []
        for layer in sorted(self.worst, key=order):
            figure, element = self.worst[layer]
            per = "cut" if layer in CUT_SIDE_UM else "um"
            rows.append(f"  {layer}: {figure:.2f} mA/{per} ({element}), budget {budget(layer):.2f}")
        return rows


LAYER_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
               "Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def order(layer):
    return LAYER_ORDER.index(layer)
