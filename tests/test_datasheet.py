"""The committed datasheet against the values of the signoff run that it names."""

import re

import pytest

from conftest import ROOT

from turquoise_fold.blocks.fc_ota import datasheet
from turquoise_fold.sim import load_setup

SHEET = ROOT / "doc" / "datasheet.md"
VALUES = ROOT / "doc" / "datasheet" / "values.csv"


@pytest.fixture(scope="module")
def rows():
    return load_setup(ROOT / "signoff" / "fc_ota.toml").rows


def test_every_figure_equals_the_runs(rows):
    assert datasheet.check(SHEET.read_text(), rows, datasheet.load_values(VALUES)) == []


def test_the_datasheet_names_its_run():
    text = SHEET.read_text()
    assert text.startswith("<!-- written by turquoise-fold datasheet from the signoff run")
    named = r"at\s+commit\s+[0-9a-f]{12},\s+with\s+signoff\s+\S+,\s+on\s+\d{4}-\d\d-\d\d\s+\d\d:\d\d\s+UTC"
    assert re.search(named, text)
    assert "with changes not committed" not in text


def test_each_plot_is_there_and_small():
    names = re.findall(r"\]\(datasheet/(\w+\.png)\)", SHEET.read_text())
    assert sorted(names) == ["loop.png", "noise.png", "offset.png", "slew.png", "startup.png", "swing.png"]
    for name in names:
        size = (ROOT / "doc" / "datasheet" / name).stat().st_size
        assert 0 < size < datasheet.PLOT_LIMIT


def test_a_figure_that_differs_is_caught(rows):
    text = SHEET.read_text()
    line = next(line for line in text.splitlines() if line.startswith("| dc_gain |"))
    cells = line.split("|")
    cells[4] = f" {float(cells[4]) + 0.01:.4g} "
    problems = datasheet.check(text.replace(line, "|".join(cells)), rows, datasheet.load_values(VALUES))
    assert len(problems) == 1 and problems[0].startswith("the row dc_gain shows")


def test_a_row_left_out_is_caught(rows):
    text = SHEET.read_text()
    line = next(line for line in text.splitlines() if line.startswith("| noise_10k |"))
    problems = datasheet.check(text.replace(line + "\n", ""), rows, datasheet.load_values(VALUES))
    assert problems == ["the row noise_10k is not in the datasheet"]


def test_a_missing_or_garbled_values_file_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="signoff sim left no"):
        datasheet.load_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    lines = VALUES.read_text().splitlines()
    garbled.write_text("\n".join(lines[:2] + [lines[2].replace(lines[2].split(",")[-3], "7x.9")] + lines[3:]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        datasheet.load_values(garbled)


def test_a_run_without_one_of_the_rows_is_refused(rows):
    values = [value for value in datasheet.load_values(VALUES) if value.row != "ugf"]
    with pytest.raises(datasheet.DatasheetError, match="no value of the row ugf"):
        datasheet.summaries(rows, values)


def test_worst_and_best_by_hand(rows):
    """dc_gain has a lower limit, so its worst is its least value and its best its greatest; supply_current
    has an upper one, so the other way round."""
    values = datasheet.load_values(VALUES)
    found = {item.row.name: item for item in datasheet.summaries(rows, values)}
    gains = [value.value for value in values if value.row == "dc_gain"]
    currents = [value.value for value in values if value.row == "supply_current"]
    assert (found["dc_gain"].worst.value, found["dc_gain"].best) == (min(gains), max(gains))
    assert (found["supply_current"].worst.value, found["supply_current"].best) == (max(currents), min(currents))
    assert found["dc_gain"].margin == pytest.approx(min(gains) - 60)
