import json

import pytest

from kaot import build
from kaot.cells import CELLS
from kaot.sizes import load_sizes


@pytest.mark.parametrize("stage", ["netlists", "layouts"])
@pytest.mark.parametrize("cell, dropped", [(name, key) for name, (_, keys) in CELLS.items()
                                            for key in ((keys,) if isinstance(keys, str) else keys)])
def test_sizes_file_without_a_cell_is_refused(tmp_path, capsys, stage, cell, dropped):
    sizes = load_sizes()
    del sizes[dropped]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    assert build.main([stage, str(tmp_path / "out"), "--sizes", str(path)]) == 1
    assert f"no entry {dropped} (for {cell})" in capsys.readouterr().err
    assert not list((tmp_path / "out").rglob("*.gds"))


def test_garbled_sizes_file_is_refused(tmp_path, capsys):
    path = tmp_path / "sizes.json"
    path.write_text('{"sink": ')
    assert build.main(["netlists", str(tmp_path / "out"), "--sizes", str(path)]) == 1
    assert str(path) in capsys.readouterr().err


def test_missing_sizes_file_is_refused(tmp_path, capsys):
    path = tmp_path / "nothing.json"
    assert build.main(["layouts", str(tmp_path / "out"), "--sizes", str(path)]) == 1
    assert f"{path}: cannot read the sizes" in capsys.readouterr().err
