import pytest

from komring import margins
from komring.spice import ROOT

CASES = ROOT / "tests/cases"


def rows():
    lines, shrinking = margins.table(margins.limits(CASES / "margins_limits.toml"),
                                     margins.figures(CASES / "margins_values.csv"))
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]] for line in lines[2:]}, shrinking


def test_worst_and_margin_by_wire():
    found, shrinking = rows()
    # a ceiling's worst is its largest value, a floor's its smallest, whichever order they come in
    assert found["ceiling"] == ["schematic", "at most 10 ps", "6", "+4", "9", "+1"]
    assert found["floor"] == ["model fitted to the schematic", "at least 3 %", "5", "+2", "3.5", "+0.5"]
    assert found["absent"] == ["estimate", "at most 1", "not run", "-", "not run", "-"]
    assert shrinking == ["ceiling", "floor"]


def test_garbled_or_missing_inputs_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\nceiling,tt wire=1,fast\n")
    with pytest.raises(ValueError):
        margins.figures(garbled)
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        margins.figures(tmp_path / "other.csv")
    with pytest.raises(FileNotFoundError):
        margins.figures(tmp_path / "missing.csv")
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "both"\nfigure = "osc.both"\nmin = 1\nmax = 2\n')
    with pytest.raises(ValueError):
        margins.limits(tmp_path / "limits.toml")
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "stray"\nfigure = "nobench.stray"\nmin = 1\n')
    with pytest.raises(ValueError):
        margins.limits(tmp_path / "limits.toml")


def test_section_is_replaced_between_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"# Sheet\n\n{margins.START}\nold\n{margins.END}\n\nTail.\n")
    margins.write_section(document, ["| a |"], "a run")
    text = document.read_text()
    assert "old" not in text and "| a |" in text and "Run: a run." in text and text.endswith("Tail.\n")
    document.write_text("# Sheet\n")
    with pytest.raises(ValueError):
        margins.write_section(document, ["| a |"], "a run")
