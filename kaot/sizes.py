import json
from pathlib import Path

# one file holds the sizes of every cell, so that the sizing code writes them in one place
SIZES = Path(__file__).parent / "chargepump" / "sizes.json"


def load_sizes(path=SIZES):
    return json.loads(Path(path).read_text())
