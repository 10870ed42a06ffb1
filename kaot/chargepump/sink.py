from kaot.chargepump.cascode import CascodedMirror

NAME = "kaot_cp_sink"
PORTS = ("IREF", "VCASN", "OUT", "VSS")


class Sink(CascodedMirror):
    """the charge pump's cascoded NMOS sink in a psub ring"""

    name = NAME
    ports = PORTS
    device = "nfet_g5v0d10v5"
    ring_kind = "psub"
    sizes_key = "sink"
