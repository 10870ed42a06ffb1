from kaot.chargepump.cascode import CascodedMirror

NAME = "kaot_cp_source"
PORTS = ("IREF", "VCASP", "OUT", "VDD")


class Source(CascodedMirror):
    """the charge pump's cascoded PMOS source in an nwell ring

    IREF carries the reference current out of the cell, and OUT sources the mirrored current.
    """

    name = NAME
    ports = PORTS
    device = "pfet_g5v0d10v5"
    ring_kind = "nwell"
    sizes_key = "source"
