"""laygo2 placement and routing grids for SKY130, with via templates. Coordinates are in nm."""

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from kaot.tech import rules as r

TRACK = 460

# wire widths on the tracks; met2 to met4 are wider than their minimum to hold a via
WIDTH = {
    "li1": r.LI_WIDTH.nm,
    "met1": r.VIA_SIZE.nm + 2 * r.MET1_VIA_ENCLOSE.nm,
    "met2": 300,
    "met3": 400,
    "met4": 400,
}

# cut size and the enclosure (x, y) of the lower and the upper metal
VIAS = {
    "mcon": ("li1", "met1", r.MCON_SIZE.nm, (85, 0), (45, r.MET1_MCON_ENCLOSE_END.nm)),
    "via": ("met1", "met2", r.VIA_SIZE.nm, (r.MET1_VIA_ENCLOSE.nm, r.MET1_VIA_ENCLOSE_END.nm),
            (r.MET2_VIA_ENCLOSE_END.nm, 75)),
    "via2": ("met2", "met3", r.VIA2_SIZE.nm, (r.MET2_VIA2_ENCLOSE_END.nm, 50), (r.MET3_VIA2_ENCLOSE.nm,) * 2),
    "via3": ("met3", "met4", r.VIA3_SIZE.nm, (r.MET3_VIA3_ENCLOSE_END.nm, r.MET3_VIA3_ENCLOSE.nm),
             (r.MET4_VIA3_ENCLOSE.nm,) * 2),
}


def _check():
    minimum = {"met1": r.MET1_WIDTH, "met2": r.MET2_WIDTH, "met3": r.MET3_WIDTH, "met4": r.MET4_WIDTH}
    for metal, rule in minimum.items():
        r.require(WIDTH[metal] >= rule.nm, f"WIDTH[{metal}]", rule, f"{WIDTH[metal]} nm")


_check()


def via_template(cut):
    """A UserDefinedTemplate that draws one cut with its two metal pads, centred on its origin."""
    lower, upper, size, enclose_low, enclose_high = VIAS[cut]
    half = size // 2
    cellname = f"via_{cut}"

    def bbox(params=None):
        grow = max(enclose_low[0], enclose_high[0])
        return np.array([[-half - grow, -half - grow], [half + grow, half + grow]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {
            "cut": Rect(xy=[[-half, -half], [half, half]], layer=[cut, "drawing"]),
            "low": Rect(xy=[[-half - enclose_low[0], -half - enclose_low[1]],
                            [half + enclose_low[0], half + enclose_low[1]]], layer=[lower, "drawing"]),
            "high": Rect(xy=[[-half - enclose_high[0], -half - enclose_high[1]],
                             [half + enclose_high[0], half + enclose_high[1]]], layer=[upper, "drawing"]),
        }
        return VirtualInstance(name=name, libname="kaot", cellname=cellname, xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                               unit_size=bbox()[1] - bbox()[0], pins={}, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=cellname)


def _axis(name, pitch, offset):
    return OneDimGrid(name=name, scope=[0, pitch], elements=[offset])


def _routing(name, vlayer, hlayer, cut, vpitch, hpitch):
    vwidth, hwidth = WIDTH[vlayer], WIDTH[hlayer]
    return RoutingGrid(
        name=name,
        vgrid=_axis(name + "_x", vpitch, vpitch // 2 if vpitch == TRACK else TRACK // 2),
        hgrid=_axis(name + "_y", hpitch, hpitch // 2 if hpitch == TRACK else TRACK // 2),
        vwidth=CM([vwidth]),
        hwidth=CM([hwidth]),
        vextension=CM([hwidth // 2 + 100]),
        hextension=CM([vwidth // 2 + 100]),
        vlayer=CM([[vlayer, "drawing"]], dtype=object),
        hlayer=CM([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
        viamap=CMA(elements=[[via_template(cut)]], dtype=object),
        primary_grid="vertical",
        vextension0=CM([hwidth // 2 + 100]),
        hextension0=CM([vwidth // 2 + 100]),
    )


def placement():
    """Placement grid: every template's size is a whole number of tracks."""
    return PlacementGrid(name="placement", vgrid=_axis("place_x", TRACK, 0), hgrid=_axis("place_y", TRACK, 0))


def routing():
    """Routing grids by name: each pairs a vertical and a horizontal layer."""
    return {
        "li1_met1": _routing("li1_met1", "met1", "li1", "mcon", TRACK, TRACK),
        "met1_met2": _routing("met1_met2", "met1", "met2", "via", TRACK, TRACK),
        "met3_met2": _routing("met3_met2", "met3", "met2", "via2", 2 * TRACK, TRACK),
        "met3_met4": _routing("met3_met4", "met3", "met4", "via3", 2 * TRACK, 2 * TRACK),
    }
