import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "doc" / "datasheet_table.py"
RUN = "test run"


def write_table(tmp_path, values="values.csv", records="records"):
    out = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", out)
    values_path = CASES / values if (CASES / values).exists() else tmp_path / values
    done = subprocess.run([sys.executable, str(SCRIPT), "--values", str(values_path),
                           "--squarer-values", str(CASES / "squarer_values.csv"),
                           "--records", str(CASES / records), "--run", RUN, "--out", str(out)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.returncode, out.read_text(), done.stderr


def table_rows(text):
    """First table row of each name: name -> the cells after it."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| `"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows.setdefault(cells[0].strip("`"), dict(zip(
                ["quantity", "corners", "min", "typ", "max", "unit", "limit", "source", "run"], cells[1:])))
    return rows


# figures

def test_known_min_typ_max(tmp_path):
    code, text, _ = write_table(tmp_path)
    row = table_rows(text)["square_law_error"]
    assert code == 0
    assert (row["min"], row["typ"], row["max"]) == ("0.600", "0.800", "1.20")
    assert row["corners"] == "ss_cold, tt, ff_hot"
    assert (row["unit"], row["limit"], row["run"]) == ("%", "≤ 3", RUN)


@pytest.mark.parametrize("values", ["values.csv", "values_reversed.csv"])
def test_worst_in_both_orders(tmp_path, values):
    code, text, _ = write_table(tmp_path, values)
    rows = table_rows(text)
    assert code == 0

    # a min row takes the lowest, a max row the highest, a window row the nearest its edge
    assert (rows["vc_loop_phase_margin"]["min"], rows["vc_loop_phase_margin"]["typ"],
            rows["vc_loop_phase_margin"]["max"]) == ("54.3", "59.1", "72.5")
    assert rows["feedthrough"]["typ"] == "3.40"
    assert rows["x_bias_error"]["typ"] == "-2.50"
    assert (rows["square_law_error"]["min"], rows["square_law_error"]["max"]) == ("0.600", "1.20")


def test_mismatch_rows(tmp_path):
    _, text, _ = write_table(tmp_path)
    rows = table_rows(text)
    assert (rows["output_offset"]["min"], rows["output_offset"]["typ"], rows["output_offset"]["max"]) == \
        ("-2", "0.250", "2.50")
    assert rows["output_offset"]["corners"] == "tt, mean and ±3σ of 30 samples"
    assert (rows["idle_code_mismatch"]["min"], rows["idle_code_mismatch"]["typ"],
            rows["idle_code_mismatch"]["max"]) == ("0", "", "4")


def test_missing_row_is_not_run(tmp_path):
    _, text, _ = write_table(tmp_path)
    row = table_rows(text)["bandwidth"]
    assert (row["min"], row["typ"], row["max"]) == ("", "not run", "")


def test_sources(tmp_path):
    _, text, _ = write_table(tmp_path)
    rows = table_rows(text)
    assert rows["square_law_error"]["source"] == "extracted core"
    assert rows["channel_code"]["source"] == "extracted core"
    assert rows["range_ratio"]["source"] == "schematic"
    assert rows["comparator_offset"]["source"] == "schematic"
    assert rows["model_agreement"]["source"] == "model"
    assert rows["model_range_ratio"]["source"] == "model"
    assert rows["logic_bench"]["source"] == "RTL"
    assert rows["flow_route"]["source"] == "OpenROAD"


def test_text_outside_the_markers_is_kept(tmp_path):
    _, text, _ = write_table(tmp_path)
    assert text.startswith("# Test datasheet\n\nText before the table.\n\n<!-- figures:")
    assert text.endswith("<!-- end of figures -->\n\nText after the table.\n")
    assert "old table" not in text


# model records

def test_records(tmp_path):
    _, text, _ = write_table(tmp_path)
    tables = text.split("| row |")
    assert len(tables) == 4
    row = table_rows(tables[3])["model.code_error"]
    assert (row["min"], row["typ"], row["max"], row["source"], row["run"]) == \
        ("1", "1", "2", "model", "model records of a test")
    assert row["limit"] == "≤ 2"
    row = table_rows(tables[3])["range_ratio"]
    assert (row["typ"], row["limit"]) == ("4.01", "3.84 to 4.16")


def test_missing_records_are_said_to_be_not_run(tmp_path):
    code, text, _ = write_table(tmp_path, records="no_records")
    assert code == 0
    assert "The model records (doc/records) have not been run" in text


# failures

@pytest.mark.parametrize("values", ["absent.csv", "empty.csv", "garbled_header.csv", "garbled_number.csv",
                                    "garbled_fields.csv", "garbled_corner.csv"])
def test_bad_values_fail(tmp_path, values):
    (tmp_path / "empty.csv").write_text("")
    code, text, message = write_table(tmp_path, values)
    assert code != 0 and message.startswith("error:")
    assert "old table" in text


def test_missing_markers_fail(tmp_path):
    out = tmp_path / "datasheet.md"
    out.write_text("# no markers\n")
    done = subprocess.run([sys.executable, str(SCRIPT), "--values", str(CASES / "values.csv"),
                           "--squarer-values", str(CASES / "squarer_values.csv"), "--records", str(tmp_path),
                           "--run", RUN, "--out", str(out)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and out.read_text() == "# no markers\n"
