from laygo2.object.physical import Pin, Rect

from kaot.primitives.base import Primitive, cell_name, dimension
from kaot.primitives.row import cut_centres
from kaot.tech import rules
from kaot.tech.grids import TRACK

KINDS = ("psub", "nwell")
TAP = TRACK

# li1 and met1 straps over the contact row, as wide as met1 must be around an mcon
STRAP = rules.MCON_SIZE.nm + 2 * rules.MET1_MCON_ENCLOSE_END.nm


class Ring(Primitive):
    """a ring of tap, one track wide, around an inner box of width by height nm

    The inner box starts one track from the lower-left corner, so a template placed
    there stays on the placement grid. The tap, li1 and met1 rings are each drawn as
    four overlapping sides, which merge into one loop with one hole. A psub ring is
    p-tap on the substrate. An nwell ring is n-tap, and its nwell covers the whole
    ring and everything inside it, so that the pfet rows it guards share one well.
    """

    ports = ("B",)

    def __init__(self, kind, width, height):
        if kind not in KINDS:
            raise rules.RuleError(f"kind: {kind!r} is not one of {', '.join(KINDS)}")
        for name, value in (("width", width), ("height", height)):
            if value <= 0 or value % TRACK:
                raise rules.RuleError(f"{name}: {value} nm must be a positive whole number of {TRACK} nm tracks")
        self.kind, self.width, self.height = kind, width, height
        self.cellname = cell_name("ring", kind, f"w{dimension(width)}", f"h{dimension(height)}")

    def intent(self):
        """the ring's kind, for the geometry check"""
        return {"primitive": "ring", "kind": self.kind}

    def outer(self):
        return self.width + 2 * TAP, self.height + 2 * TAP

    def draw(self):
        outer_w, outer_h = self.outer()
        elements = {}

        def ring(layer, inset, band):
            x0, y0, x1, y1 = inset, inset, outer_w - inset, outer_h - inset
            sides = {
                "s": (x0, y0, x1, y0 + band),
                "n": (x0, y1 - band, x1, y1),
                "w": (x0, y0, x0 + band, y1),
                "e": (x1 - band, y0, x1, y1),
            }
            for side, (a, b, c, d) in sides.items():
                elements[f"{layer}_{side}"] = Rect(xy=[[a, b], [c, d]], layer=[layer, "drawing"], netname="B")

        implant = rules.IMPLANT_ENCLOSE_DIFF.nm
        ring("tap", 0, TAP)
        ring("psdm" if self.kind == "psub" else "nsdm", -implant, TAP + 2 * implant)
        strap_inset = (TAP - STRAP) // 2
        ring("li1", strap_inset, STRAP)
        ring("met1", strap_inset, STRAP)
        grow = implant
        if self.kind == "nwell":
            grow = max(implant, rules.NWELL_ENCLOSE_MV_NTAP.nm)
            elements["nwell"] = Rect(xy=[[-grow, -grow], [outer_w + grow, outer_h + grow]], layer=["nwell", "drawing"])
        elements["hvi"] = Rect(xy=[[-grow, -grow], [outer_w + grow, outer_h + grow]], layer=["hvi", "drawing"])
        elements["boundary"] = Rect(xy=[[0, 0], [outer_w, outer_h]], layer=["prbndry", "drawing"])

        # contacts along the centre line, one in each corner square and none closer to it than a cut space
        centre = TAP // 2
        licon = rules.LICON_SIZE.nm // 2
        mcon = rules.MCON_SIZE.nm // 2
        cut = 0
        for cuts, size, space, enclose, layer in (
                (licon, rules.LICON_SIZE.nm, rules.LICON_SPACE.nm, rules.LI_LICON_ENCLOSE_END.nm, "licon1"),
                (mcon, rules.MCON_SIZE.nm, rules.MCON_SPACE.nm, rules.MET1_MCON_ENCLOSE_END.nm, "mcon")):
            # in a corner the strap's side edge runs close below an end cut too, and li.5 refuses two
            # short adjacent edges, so the end cuts keep the full end enclosure from the strap's end
            along_x = cut_centres(0, outer_w, size, space, strap_inset + enclose)
            along_y = cut_centres(TAP, outer_h - TAP, size, space, space)
            points = [(x, centre) for x in along_x] + [(x, outer_h - centre) for x in along_x]
            points += [(centre, y) for y in along_y] + [(outer_w - centre, y) for y in along_y]
            for x, y in points:
                elements[f"cut{cut}"] = Rect(xy=[[x - cuts, y - cuts], [x + cuts, y + cuts]], layer=[layer, "drawing"])
                cut += 1

        pins = {"B": Pin(xy=[[strap_inset, strap_inset], [outer_w - strap_inset, strap_inset + STRAP]],
                         layer=["met1", "pin"], netname="B")}
        return elements, pins, (outer_w, outer_h)

    def devices(self):
        return []
