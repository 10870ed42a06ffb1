"""Design-rule values used by the generators, in nm, each under the kit's rule name."""

from dataclasses import dataclass


class RuleError(ValueError):
    """A generator parameter that breaks a design rule or a device limit."""


@dataclass(frozen=True)
class Rule:
    name: str
    nm: int
    text: str

    def __int__(self):
        return self.nm


GRID = Rule("x.1b", 5, "manufacturing grid")

# diffusion and tap
DIFF_WIDTH_MV = Rule("difftap.14", 290, "thick-oxide diffusion width")
DIFF_SPACE_MV = Rule("difftap.15a", 300, "thick-oxide diffusion spacing")
DIFF_TAP_SPACE = Rule("difftap.3", 270, "diffusion to tap spacing")
TAP_WIDTH = Rule("difftap.1", 150, "tap width")
NWELL_ENCLOSE_MV_PDIFF = Rule("difftap.17", 330, "nwell enclosure of thick-oxide p diffusion")
NWELL_ENCLOSE_MV_NTAP = Rule("difftap.19", 330, "nwell enclosure of thick-oxide n tap")
NWELL_SPACE_MV_NDIFF = Rule("difftap.18", 340, "nwell spacing to thick-oxide n diffusion")
NWELL_WIDTH = Rule("nwell.1", 840, "nwell width")

# poly and gate
GATE_LENGTH_MV = Rule("poly.13", 500, "thick-oxide gate length")
POLY_WIDTH = Rule("poly.1a", 150, "poly width")
POLY_SPACE = Rule("poly.2", 210, "poly spacing")
POLY_DIFF_SPACE = Rule("poly.4", 75, "field poly to diffusion spacing")
DIFF_EXTEND_GATE = Rule("poly.7", 250, "diffusion extension past the gate")
POLY_EXTEND_GATE = Rule("poly.8", 130, "poly extension past the diffusion")

# local interconnect contact
LICON_SIZE = Rule("licon.1", 170, "licon size")
LICON_SPACE = Rule("licon.2", 170, "licon spacing")
LICON_DIFF_ENCLOSE = Rule("licon.5a", 40, "diffusion enclosure of licon")
LICON_DIFF_ENCLOSE_END = Rule("licon.5c", 60, "diffusion enclosure of licon in one direction")
LICON_TAP_ENCLOSE_END = Rule("licon.7", 120, "tap enclosure of licon in one direction")
LICON_POLY_ENCLOSE = Rule("licon.8", 50, "poly enclosure of licon")
LICON_POLY_ENCLOSE_END = Rule("licon.8a", 80, "poly enclosure of licon in one direction")
LICON_GATE_SPACE = Rule("licon.11", 55, "diffusion licon to gate spacing")
POLY_LICON_DIFF_SPACE = Rule("licon.14", 190, "poly licon to diffusion spacing")
NPC_LICON_ENCLOSE = Rule("licon.6", 100, "npc enclosure of poly licon")
NPC_DIFF_LICON_SPACE = Rule("licon.4", 90, "npc spacing to diffusion licon")
NPC_WIDTH = Rule("npc.1", 270, "npc width")

# li1 and mcon
LI_WIDTH = Rule("li.1", 170, "li1 width")
LI_SPACE = Rule("li.3", 170, "li1 spacing")
LI_LICON_ENCLOSE_END = Rule("li.5", 80, "li1 enclosure of licon on two edges")
LI_AREA = Rule("li.6", 56100, "li1 area in nm2")
MCON_SIZE = Rule("ct.1", 170, "mcon size")
MCON_SPACE = Rule("ct.2", 190, "mcon spacing")

# met1 to met4 and vias
MET1_WIDTH = Rule("m1.1", 140, "met1 width")
MET1_SPACE = Rule("m1.2", 140, "met1 spacing")
MET1_MCON_ENCLOSE = Rule("m1.4", 30, "met1 enclosure of mcon")
MET1_MCON_ENCLOSE_END = Rule("m1.5", 60, "met1 enclosure of mcon on two edges")
MET1_AREA = Rule("m1.6", 83000, "met1 area in nm2")
VIA_SIZE = Rule("via.1a", 150, "via size")
VIA_SPACE = Rule("via.2", 170, "via spacing")
MET1_VIA_ENCLOSE = Rule("via.4a", 55, "met1 enclosure of via")
MET1_VIA_ENCLOSE_END = Rule("via.5a", 85, "met1 enclosure of via in one direction")
MET2_WIDTH = Rule("m2.1", 140, "met2 width")
MET2_SPACE = Rule("m2.2", 140, "met2 spacing")
MET2_VIA_ENCLOSE = Rule("m2.4", 55, "met2 enclosure of via")
MET2_VIA_ENCLOSE_END = Rule("m2.5", 85, "met2 enclosure of via in one direction")
MET2_AREA = Rule("m2.6", 67600, "met2 area in nm2")
VIA2_SIZE = Rule("via2.1a", 200, "via2 size")
VIA2_SPACE = Rule("via2.2", 200, "via2 spacing")
MET2_VIA2_ENCLOSE = Rule("via2.4", 40, "met2 enclosure of via2")
MET2_VIA2_ENCLOSE_END = Rule("via2.5", 85, "met2 enclosure of via2 in one direction")
MET3_WIDTH = Rule("m3.1", 300, "met3 width")
MET3_SPACE = Rule("m3.2", 300, "met3 spacing")
MET3_VIA2_ENCLOSE = Rule("m3.4", 65, "met3 enclosure of via2")
VIA3_SIZE = Rule("via3.1", 200, "via3 size")
VIA3_SPACE = Rule("via3.2", 200, "via3 spacing")
MET3_VIA3_ENCLOSE = Rule("via3.4", 60, "met3 enclosure of via3")
MET3_VIA3_ENCLOSE_END = Rule("via3.5", 90, "met3 enclosure of via3 in one direction")
MET4_WIDTH = Rule("m4.1", 300, "met4 width")
MET4_SPACE = Rule("m4.2", 300, "met4 spacing")
MET4_VIA3_ENCLOSE = Rule("m4.3", 65, "met4 enclosure of via3")

# implants and thick-oxide markers
IMPLANT_WIDTH = Rule("nsd.1", 380, "nsdm and psdm width")
IMPLANT_SPACE = Rule("nsd.2", 380, "nsdm and psdm spacing")
IMPLANT_ENCLOSE_DIFF = Rule("nsd.5a", 125, "implant enclosure of diffusion and tap")
HVI_WIDTH = Rule("hvi.1", 600, "hvi width")
HVI_SPACE = Rule("hvi.2a", 700, "hvi spacing")
HVI_ENCLOSE_DIFF = Rule("difftap.22", 180, "hvi enclosure of thick-oxide diffusion")
HVNTM_WIDTH = Rule("hvntm.1", 700, "hvntm width")
HVNTM_ENCLOSE_NDIFF = Rule("hvntm.3", 185, "hvntm enclosure of thick-oxide n diffusion")
HVNTM_SPACE_PTAP = Rule("hvntm.5", 185, "hvntm spacing to p tap")


def snap(nm, up=True):
    """Round a length in nm to the manufacturing grid."""
    step = GRID.nm
    quotient, remainder = divmod(int(round(nm)), step)
    if remainder == 0:
        return quotient * step
    return (quotient + (1 if up else 0)) * step


def require(condition, parameter, rule, detail):
    """Raise RuleError naming the parameter and the rule when the condition fails."""
    if not condition:
        raise RuleError(f"{parameter}: {detail} breaks {rule.name} ({rule.text}, {rule.nm} nm)")
