import pytest

from kaot.primitives.ring import Ring
from kaot.tech.rules import RuleError


@pytest.mark.parametrize("kind, width, height, parameter", [
    ("nokit", 920, 920, "kind"),
    ("psub", 900, 920, "width"),
    ("psub", 920, 0, "height"),
])
def test_ring_parameters_refused(kind, width, height, parameter):
    with pytest.raises(RuleError, match=rf"^{parameter}: "):
        Ring(kind, width, height)
