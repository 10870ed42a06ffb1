import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from kaot.tech import rules

# routing pitch in nm, held against the wire widths and spaces by _check
TRACK = 460

WIDTH = {
    "li1": rules.LI_WIDTH.nm,
    "met1": rules.MET1_TRACK,
    "met2": rules.MET2_TRACK,
    "met3": rules.MET3_TRACK,
    "met4": rules.MET4_TRACK,
}

# cut, its two metals, the cut size and the enclosure (x, y) of the lower and the upper metal
VIAS = {
    "mcon": ("li1", "met1", rules.MCON_SIZE.nm, (rules.LI_PAD_END, 0),
             ((rules.MET1_TRACK - rules.MCON_SIZE.nm) // 2, rules.MET1_MCON_ENCLOSE_END.nm)),
    "via": ("met1", "met2", rules.VIA_SIZE.nm, (rules.MET1_VIA_ENCLOSE.nm, rules.MET1_VIA_ENCLOSE_END.nm),
            (rules.MET2_VIA_ENCLOSE_END.nm, (rules.MET2_TRACK - rules.VIA_SIZE.nm) // 2)),
    "via2": ("met2", "met3", rules.VIA2_SIZE.nm, (rules.MET2_VIA2_ENCLOSE_END.nm, rules.MET2_VIA2_ENCLOSE.nm),
             (rules.MET3_VIA2_ENCLOSE.nm,) * 2),
    "via3": ("met3", "met4", rules.VIA3_SIZE.nm, (rules.MET3_VIA3_ENCLOSE_END.nm, rules.MET3_VIA3_ENCLOSE.nm),
             (rules.MET4_VIA3_ENCLOSE.nm,) * 2),
}


def _check():
    minimum = {"met1": rules.MET1_WIDTH, "met2": rules.MET2_WIDTH, "met3": rules.MET3_WIDTH, "met4": rules.MET4_WIDTH}
    for metal, rule in minimum.items():
        rules.require(WIDTH[metal] >= rule.nm, f"WIDTH[{metal}]", rule, f"{WIDTH[metal]} nm")
    rules.require(TRACK - WIDTH["met1"] >= rules.MET1_SPACE.nm, "TRACK", rules.MET1_SPACE, f"{TRACK} nm pitch")
    rules.require(TRACK - WIDTH["met2"] >= rules.MET2_SPACE.nm, "TRACK", rules.MET2_SPACE, f"{TRACK} nm pitch")
    rules.require(2 * TRACK - WIDTH["met3"] >= rules.MET3_SPACE.nm, "TRACK", rules.MET3_SPACE, f"{2 * TRACK} nm pitch")
    mcon_pad = (WIDTH["met1"] - rules.MCON_SIZE.nm) // 2
    rules.require(mcon_pad >= rules.MET1_MCON_ENCLOSE.nm, "WIDTH[met1]", rules.MET1_MCON_ENCLOSE, f"{mcon_pad} nm")


_check()


def via_template(cut):
    """a template that draws one cut with its two metal pads, centred on its origin"""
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
        vwidth=CircularMapping([vwidth]),
        hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([hwidth // 2 + rules.WIRE_END.nm]),
        hextension=CircularMapping([vwidth // 2 + rules.WIRE_END.nm]),
        vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=[[via_template(cut)]], dtype=object),
        primary_grid="vertical",
        vextension0=CircularMapping([hwidth // 2 + rules.WIRE_END.nm]),
        hextension0=CircularMapping([vwidth // 2 + rules.WIRE_END.nm]),
    )


def placement():
    """every template's size is a whole number of tracks"""
    return PlacementGrid(name="placement", vgrid=_axis("place_x", TRACK, 0), hgrid=_axis("place_y", TRACK, 0))


def routing():
    """routing grids by name, each pairing a vertical and a horizontal layer"""
    return {
        "li1_met1": _routing("li1_met1", "met1", "li1", "mcon", TRACK, TRACK),
        "met1_met2": _routing("met1_met2", "met1", "met2", "via", TRACK, TRACK),
        "met3_met2": _routing("met3_met2", "met3", "met2", "via2", 2 * TRACK, TRACK),
        "met3_met4": _routing("met3_met4", "met3", "met4", "via3", 2 * TRACK, 2 * TRACK),
    }
