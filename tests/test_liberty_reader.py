"""Tests of the small Liberty reader on the committed typical library and on broken copies of it."""

import re
from pathlib import Path

import pytest

from plhv.char.libparse import LibertyError, read

TYPICAL = Path(__file__).parents[1] / "lib" / "plhv_typ_3p30V_25C.lib"


def raw_rows(text, cell, table):
    """Rows of the first table of that name in the cell, cut from the text by hand."""
    start = text.index(f"cell ({cell})")
    start = text.index(f"{table} (", start)
    block = text[start:text.index(");", start)]
    return [[float(item) for item in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]


def test_reads_inverter_cell_rise():
    library = read(TYPICAL)
    assert library.args == ["plhv_typ_3p30V_25C"]

    pin = library.one("cell", "pl_inv_1").one("pin", "Y")
    assert pin.attributes["direction"] == "output"
    (timing,) = pin.all("timing")
    assert timing.attributes["related_pin"] == "A"
    assert timing.attributes["timing_sense"] == "negative_unate"

    rows = timing.one("cell_rise").values()
    assert len(rows) == 7 and all(len(row) == 7 for row in rows)
    assert rows == raw_rows(TYPICAL.read_text(), "pl_inv_1", "cell_rise")
    assert all(value > 0 for row in rows for value in row)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="plhv_nokit.lib: no such Liberty file"):
        read(tmp_path / "plhv_nokit.lib")


def test_folder_is_not_a_file(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        read(tmp_path)


def broken(tmp_path, text):
    path = tmp_path / "broken.lib"
    path.write_text(text)
    return path


def test_unclosed_group(tmp_path):
    text = TYPICAL.read_text()
    path = broken(tmp_path, text[:text.rindex("}")])
    with pytest.raises(LibertyError, match=r"broken\.lib: group library is not closed"):
        read(path)


def test_unclosed_inner_group(tmp_path):
    text = TYPICAL.read_text()
    cut = text.index("cell_rise (delay_7x7) {") + len("cell_rise (delay_7x7) {")
    path = broken(tmp_path, text[:cut])
    with pytest.raises(LibertyError, match="group cell_rise is not closed"):
        read(path)


@pytest.mark.parametrize("text", [
    "cell (pl_inv_1) { area : 1 ; }\n",
    "/* plhv */\nlibrary_x (plhv) { }\n",
    "",
])
def test_not_a_library(tmp_path, text):
    with pytest.raises(LibertyError, match="does not begin with library"):
        read(broken(tmp_path, text))


def test_text_after_library(tmp_path):
    path = broken(tmp_path, TYPICAL.read_text() + "cell (stray) { }\n")
    with pytest.raises(LibertyError, match="text after the library group"):
        read(path)


def test_table_with_values_twice(tmp_path):
    text = TYPICAL.read_text()
    start = text.index("          values ( \\", text.index("cell_rise (delay_7x7)"))
    end = text.index(");", start) + 2
    path = broken(tmp_path, text[:end] + "\n" + text[start:])
    pin = read(path).one("cell", "pl_inv_1").one("pin", "Y")
    with pytest.raises(LibertyError, match=r"cell_rise\(delay_7x7\) has values twice"):
        pin.one("timing").one("cell_rise").values()


def test_unterminated_string(tmp_path):
    path = broken(tmp_path, 'library (plhv) {\n  time_unit : "1ns ;\n}\n')
    with pytest.raises(LibertyError, match=r"line 2: cannot read"):
        read(path)


def test_junk_characters_inside_a_group(tmp_path):
    text = TYPICAL.read_text().replace("area : 6.048 ;", "area : 6.048 ;\n\x01\x02\x7f", 1)
    with pytest.raises(LibertyError, match="expected '\\('"):
        read(broken(tmp_path, text))


def test_junk_bytes(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_bytes(b"library (plhv) {\n\xff\xfe\x00\x9c junk\n}\n")
    with pytest.raises(LibertyError, match=r"broken\.lib: not a text file"):
        read(path)


@pytest.mark.parametrize("row", ['"0.1, x, 0.3"', '"0.1, 0.2,"'])
def test_table_value_not_a_number(tmp_path, row):
    path = broken(tmp_path, f"library (plhv) {{ cell_rise (delay_7x7) {{ values ({row}) ; }} }}\n")
    with pytest.raises(LibertyError, match="cell_rise"):
        read(path).one("cell_rise").values()
