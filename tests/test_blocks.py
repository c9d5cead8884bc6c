# ----------------------------------------------------------------------------
# test_blocks.py   rosum cells of the allcells block
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from rosum import blocks

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "cells" / "library.toml"
BLOCK = ROOT / "blocks" / "allcells" / "allcells.v"


def test_block_uses_every_cell():
    assert blocks.check(LIBRARY, BLOCK) == []
    assert blocks.block_cells(BLOCK) == blocks.library_cells(LIBRARY)


def test_new_library_cell_stops_the_build(tmp_path, capsys):
    library = tmp_path / "library.toml"
    library.write_text(LIBRARY.read_text() + '\n[cell.rosum_unplaced_1]\ninputs = ["A", "B", "C"]\n')
    assert blocks.check(library, BLOCK) == [f"{BLOCK}: no instance of rosum_unplaced_1, which {library} lists"]
    assert blocks.main(["--library", str(library), "--check", str(BLOCK)]) == 1
    assert "no instance of rosum_unplaced_1" in capsys.readouterr().err


def test_commented_instance_is_not_counted(tmp_path):
    block = tmp_path / "allcells.v"
    text = BLOCK.read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith("rosum_xor2tg_1 "))
    block.write_text(text.replace(line, "// " + line))
    assert blocks.check(LIBRARY, block) == [f"{block}: no instance of rosum_xor2tg_1, which {LIBRARY} lists"]
    block.write_text(text.replace(line, "/*\n" + line + "\n*/"))
    assert blocks.check(LIBRARY, block) == [f"{block}: no instance of rosum_xor2tg_1, which {LIBRARY} lists"]


def test_cell_outside_the_library(tmp_path):
    block = tmp_path / "allcells.v"
    block.write_text(BLOCK.read_text().replace("endmodule", "    rosum_unlisted_1 u_extra (.A(clk));\nendmodule"))
    assert blocks.check(LIBRARY, block) == [f"{block}: rosum_unlisted_1 is not in {LIBRARY}"]


def test_missing_block(tmp_path):
    with pytest.raises(blocks.BlockError, match="allcells.v: cannot be read"):
        blocks.check(LIBRARY, tmp_path / "allcells.v")


def test_garbled_library(tmp_path):
    library = tmp_path / "library.toml"
    library.write_text("[cell.rosum_xor2tg_1\n")
    with pytest.raises(blocks.BlockError, match="library.toml: cannot be read"):
        blocks.check(library, BLOCK)
    library.write_text('title = "no cells"\n')
    with pytest.raises(blocks.BlockError, match=r"no \[cell.NAME\] entries"):
        blocks.check(library, BLOCK)
