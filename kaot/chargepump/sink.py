from kaot.chargepump.cascode import CascodedMirror

NAME = "kaot_cp_sink"
PORTS = ("IREF", "VCASN", "OUT", "IREFP", "VSS")


class Sink(CascodedMirror):
    """the charge pump's cascoded NMOS sink in a psub ring

    XB sinks the DN current at OUT, and XC sinks a copy of the reference at IREFP.
    """

    name = NAME
    ports = PORTS
    outputs = {"XB": "OUT", "XC": "IREFP"}
    device = "nfet_g5v0d10v5"
    ring_kind = "psub"
    sizes_key = "sink"
