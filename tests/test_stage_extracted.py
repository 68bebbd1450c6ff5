# ----------------------------------------------------------------------
# test_stage_extracted.py  stage study netlist from extracted cells
# ----------------------------------------------------------------------

import shutil

import pytest

from arcsize.netlist import extracted, render
from conftest import NETLISTS, ROOT

SCHEMATICS = NETLISTS


def extraction(folder, cells=render.DRAWN, change=None):
    """Stand-in extraction: each drawn schematic with one wiring capacitor."""
    folder.mkdir(exist_ok=True)
    for cell in cells:
        text = (SCHEMATICS / f"{cell}.spice").read_text()
        text = text.replace(f".ends {cell}", f"C9999 VSS VDD 1f\n.ends {cell}")
        text = f"* {cell}, extracted\n" + text
        (folder / f"{cell}.spice").write_text(change(text) if change else text)
    return folder


def schematics_with(folder, cell, change):
    shutil.copytree(SCHEMATICS, folder)
    path = folder / f"{cell}.spice"
    path.write_text(change(path.read_text()))
    return folder


# ==== composition ======================================================

def test_drawn_cells_come_from_the_extraction(tmp_path):
    source = extraction(tmp_path / "pex")
    written = extracted.compose(SCHEMATICS, source, tmp_path / "out")
    assert sorted(path.name for path in written) == sorted(f"{cell}.spice" for cell in render.CELLS)
    for cell in render.DRAWN:
        assert (tmp_path / "out" / f"{cell}.spice").read_text() == (source / f"{cell}.spice").read_text()
    for cell in ("tg_switch", "sc_cmfb", "bias", "latch_comparator"):
        assert (tmp_path / "out" / f"{cell}.spice").read_text() == (SCHEMATICS / f"{cell}.spice").read_text()


def test_allowance_sits_inside_the_stage(tmp_path):
    extracted.compose(SCHEMATICS, extraction(tmp_path / "pex"), tmp_path / "out")
    text = (tmp_path / "out" / "residue_stage.spice").read_text()
    _, body = extracted.subcircuit(text, "residue_stage", "out")
    wires = {line.split()[1]: line.split()[3] for line in body if line.startswith("CWIRE_")}
    assert wires == {"SUMP": "20f", "SUMN": "20f", "VOUTP": "30f", "VOUTN": "30f",
                     "C1P": "30f", "C2P": "30f", "C1N": "30f", "C2N": "30f"}
    assert all(line.split()[2] == "VSS" for line in body if line.startswith("CWIRE_"))


def test_stale_files_are_removed(tmp_path):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "old_cell.spice").write_text("* stale\n")
    extracted.compose(SCHEMATICS, extraction(tmp_path / "pex"), tmp_path / "out")
    assert not (tmp_path / "out" / "old_cell.spice").exists()


# ==== inputs that fail =================================================

def test_missing_extraction_fails(tmp_path):
    source = extraction(tmp_path / "pex", cells=("fc_ota",))
    with pytest.raises(extracted.ComposeError, match="cap_array.spice: netlist not found"):
        extracted.compose(SCHEMATICS, source, tmp_path / "out")


def test_extraction_with_other_ports_fails(tmp_path):
    source = extraction(tmp_path / "pex", change=lambda text: text.replace("CMFB VBN", "VBN CMFB", 1))
    with pytest.raises(extracted.ComposeError, match="ports"):
        extracted.compose(SCHEMATICS, source, tmp_path / "out")


def test_schematic_copy_as_extraction_fails(tmp_path):
    (tmp_path / "pex").mkdir()
    for cell in render.DRAWN:
        shutil.copy(SCHEMATICS / f"{cell}.spice", tmp_path / "pex")
    with pytest.raises(extracted.ComposeError, match="not an extraction"):
        extracted.compose(SCHEMATICS, tmp_path / "pex", tmp_path / "out")


def test_unclosed_extraction_fails(tmp_path):
    source = extraction(tmp_path / "pex", change=lambda text: text.replace(".ends cap_array", ""))
    with pytest.raises(extracted.ComposeError, match="no .ends"):
        extracted.compose(SCHEMATICS, source, tmp_path / "out")


def test_stage_without_an_allowance_net_fails(tmp_path):
    # C2N gone from the stage: its capacitor would float on a new node
    folder = schematics_with(tmp_path / "sch", "residue_stage",
                             lambda text: text.replace(" C2N ", " C2X "))
    with pytest.raises(extracted.ComposeError, match="C2N"):
        extracted.compose(folder, extraction(tmp_path / "pex"), tmp_path / "out")


def test_stage_closed_twice_fails(tmp_path):
    folder = schematics_with(tmp_path / "sch", "residue_stage",
                             lambda text: text + ".ends residue_stage\n")
    with pytest.raises(extracted.ComposeError, match="2 lines close"):
        extracted.compose(folder, extraction(tmp_path / "pex"), tmp_path / "out")


def test_command_line_reports_a_failure(tmp_path, capsys):
    assert extracted.main(["--schematics", str(SCHEMATICS), "--extracted", str(tmp_path / "none"),
                           "--outdir", str(tmp_path / "out")]) == 2
    assert "netlist not found" in capsys.readouterr().err
