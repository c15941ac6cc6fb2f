"""Build command."""

import klayout.db as db
import pytest

from pecktap import build
from pecktap.build import CELLS


def test_build_writes_every_cell(tmp_path, capsys):
    assert build.main(["gds", str(tmp_path / "gds")]) == 0
    assert build.main(["netlists", str(tmp_path / "cells")]) == 0
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        assert layout.cell(name) is not None
        assert f".subckt {name} " in (tmp_path / "cells" / f"{name}.spice").read_text()
    assert capsys.readouterr().out.count("wrote ") == 2 * len(CELLS)


def test_build_takes_named_cells(tmp_path):
    assert build.main(["gds", str(tmp_path), "mirror_1x4"]) == 0
    assert [path.name for path in tmp_path.iterdir()] == ["mirror_1x4.gds"]


def test_build_refuses_an_unknown_cell(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        build.main(["gds", str(tmp_path), "mirror_9x9"])
    assert stop.value.code == 2
    assert "unknown cell mirror_9x9" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
