# ==============================================================================
# test_write_lef.py   Known answer and bad inputs of the LEF writer
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import gdstk

WRITER = Path(__file__).resolve().parents[1] / "layout" / "write_lef.py"

EXPECTED = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO block
  CLASS BLOCK ;
  FOREIGN block ;
  ORIGIN 1.000 1.000 ;
  SIZE 5.000 BY 5.000 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 2.000 0.500 ;
        RECT 1.500 0.000 2.000 2.000 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.000 -1.000 4.000 -0.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 3.500 4.000 4.000 ;
    LAYER Metal2 ;
      RECT 3.000 0.000 3.500 2.000 ;
  END
END block

END LIBRARY
"""


def write_block(path, labels=True):
    """Two pins, one of two joined Metal2 shapes, and unlabelled metal under a via cut."""
    cell = gdstk.Cell("block")
    cell.add(gdstk.rectangle((-1, -1), (4, -0.5), layer=8))
    cell.add(gdstk.rectangle((0, 3.5), (4, 4), layer=8))
    cell.add(gdstk.rectangle((0, 0), (2, 0.5), layer=10))
    cell.add(gdstk.rectangle((1.5, 0), (2, 2), layer=10))
    cell.add(gdstk.rectangle((3, 0), (3.5, 2), layer=10))
    cell.add(gdstk.rectangle((3.1, 1), (3.3, 1.2), layer=19))
    if labels:
        cell.add(gdstk.Label("A", (0.25, 0.25), layer=10, texttype=25))
        cell.add(gdstk.Label("VSS", (0, -0.75), layer=8, texttype=25))
    library = gdstk.Library("block", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))


def run(*args):
    return subprocess.run([sys.executable, str(WRITER), *map(str, args)],
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    write_block(tmp_path / "block.gds")
    result = run(tmp_path / "block.gds", "block", tmp_path / "block.lef")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "block.lef").read_text() == EXPECTED


def test_garbled_gds_fails(tmp_path):
    write_block(tmp_path / "block.gds")
    data = (tmp_path / "block.gds").read_bytes()
    (tmp_path / "garbled.gds").write_bytes(data[:len(data) // 2])
    result = run(tmp_path / "garbled.gds", "block", tmp_path / "block.lef")
    assert result.returncode != 0
    assert "is not a readable GDS" in result.stderr
    assert not (tmp_path / "block.lef").exists()


def test_missing_cell_fails(tmp_path):
    write_block(tmp_path / "block.gds")
    result = run(tmp_path / "block.gds", "other", tmp_path / "block.lef")
    assert result.returncode != 0
    assert "has no cell other" in result.stderr


def test_label_off_metal_fails(tmp_path):
    write_block(tmp_path / "block.gds", labels=False)
    library = gdstk.read_gds(str(tmp_path / "block.gds"))
    library.cells[0].add(gdstk.Label("B", (3.8, 1.0), layer=10, texttype=25))
    library.write_gds(str(tmp_path / "block.gds"))
    result = run(tmp_path / "block.gds", "block", tmp_path / "block.lef")
    assert result.returncode != 0
    assert "label B" in result.stderr and "sits on no Metal2" in result.stderr
