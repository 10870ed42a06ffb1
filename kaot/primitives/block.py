from kaot.primitives.base import Primitive


class Block(Primitive):
    """a placed and routed group drawn as one subcell, with the pins given

    A cell draws each guard ring with the devices it guards as a block, so that the ring and
    its devices share one parent cell and the geometry check finds them together.
    """

    def __init__(self, cellname, design, pins, size):
        self.cellname = cellname
        self.ports = tuple(pins)
        self._parts = (design, pins, size)

    def draw(self):
        design, pins, size = self._parts
        elements = {f"e{k}": obj for k, (_, obj) in enumerate(design.items())}
        return elements, dict(pins), size

    def devices(self):
        return []
