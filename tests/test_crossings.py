from pathlib import Path

import pytest

from cumora import crossings

CASES = Path(__file__).parent / "cases"


def test_known_table():
    rows = crossings.read_table(CASES / "crossings_table.md")
    assert [row["Worst"] for row in rows] == ["1.7773", "31.2"]
    assert rows[1]["Status"] == "missed"
    assert rows[1]["Where"] == "ss_cold iload=0.002 vdd=4.0"


def test_section_keeps_a_miss(tmp_path, monkeypatch):
    job = ("crossings/cumora.toml", "ldo_loop", "ss_cold", 0)
    table = tmp_path / "cumora-ldo_loop-ss_cold" / "spec" / "table.md"
    table.parent.mkdir(parents=True)
    table.write_text((CASES / "crossings_table.md").read_text())
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    text = "\n".join(crossings.section(job, 0))
    assert "     - missed" in text and "     - 31.2" in text


def test_missing_run_is_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    text = "\n".join(crossings.section(("crossings/trimdiv.toml", "span", "ff_hot_low", 0), 2))
    assert "Not run:" in text and "exit 2" in text


@pytest.mark.parametrize("text", ["", "| Row | Worst |\n|---|---|\n| a | 1 |\n", "| Row | Limit | Worst | Unit | Where | Status |\n|---|\n| a | b |\n"],
                         ids=["empty", "columns", "cells"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(ValueError):
        crossings.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings.read_table(tmp_path / "table.md")
