# ----------------------------------------------------------------------
# test_cli.py  command-line errors and outputs
# ----------------------------------------------------------------------

import pytest

from arcsize import cli
from arcsize.layout import kit
from conftest import DESIGN


def test_layout_without_kit_fails_cleanly(tmp_path, monkeypatch, capsys):
    def no_kit():
        raise kit.KitError("PDK_ROOT is not set")
    # the library may be registered already in this process
    monkeypatch.setattr(kit, "library", no_kit)
    code = cli.main(["layout", "--sizes", str(DESIGN), "--outdir", str(tmp_path), "fc_ota"])
    assert code == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_kit_without_pdk_root_names_it(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_python()


def test_netlist_with_missing_sizes_fails_cleanly(tmp_path, capsys):
    code = cli.main(["netlist", "--sizes", str(tmp_path / "absent.yaml"), "--outdir", str(tmp_path / "out")])
    assert code == 2
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_netlist_writes_every_cell(tmp_path):
    from arcsize.netlist import render
    assert cli.main(["netlist", "--sizes", str(DESIGN), "--outdir", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(
        f"{cell}.spice" for cell in render.CELLS)
    assert len(render.CELLS) == 7
