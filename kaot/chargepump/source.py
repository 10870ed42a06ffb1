from kaot.chargepump.cascode import CascodedMirror

NAME = "kaot_cp_source"
PORTS = ("IREF", "VCASP", "OUT", "TRIM", "VDD")


class Source(CascodedMirror):
    """the charge pump's cascoded PMOS source in an nwell ring

    IREF carries the reference current out of the cell, and OUT sources the mirrored current.
    TRIM is the drain of XB under its cascode, where the trim adds its current.
    """

    name = NAME
    ports = PORTS
    outputs = {"XB": "OUT"}
    taps = {"XB": "TRIM"}
    device = "pfet_g5v0d10v5"
    ring_kind = "nwell"
    sizes_key = "source"
