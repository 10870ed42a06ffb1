from kaot.primitives.base import Primitive, cell_name, device_code, device_line, dimension
from kaot.primitives.row import Row, check_device, draw


class Mos(Primitive):
    """nfet_g5v0d10v5 or pfet_g5v0d10v5 with w per finger and l in nm

    Columns alternate source and drain from the left. The body and source bars run below
    the row and the drain and gate bars above it, so the drain can be reached from the
    top without crossing the source.
    """

    ports = ("D", "G", "S", "B")

    def __init__(self, device, w, l, fingers):
        check_device(device, w, l, fingers)
        self.device, self.w, self.l, self.fingers = device, w, l, fingers
        self.cellname = cell_name("mos", device_code(device), f"w{dimension(w)}", f"l{dimension(l)}", f"f{fingers}")

    def draw(self):
        columns = ["S" if i % 2 == 0 else "D" for i in range(self.fingers + 1)]
        row = Row(self.device, self.w, self.l, columns, ["G"] * self.fingers, up=("D", "G"), order=["S", "D", "G"])
        return draw(row)

    def devices(self):
        return [device_line("XM0", "D G S B", self.device, self.w, self.l, self.fingers)]
