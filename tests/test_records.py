"""Datasheet records and plots"""

import importlib.util

import pytest

from fenmix import kit

CASES = kit.ROOT / "tests" / "cases"


def tool(name):
    spec = importlib.util.spec_from_file_location(name, kit.ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# figure tables

def test_table_reads_its_header_numbers_and_text():
    header, columns, rows = tool("records").read_table(CASES / "records_table_known.csv")
    print(header, columns, rows)
    assert header["Revision"] == ["commit 0000000"] and header["Command"] == ["python3 tools/record_conversion.py"]
    assert columns == ["if_dbm", "conv_gain_db", "side"]
    assert rows[1] == {"if_dbm": -25.0, "conv_gain_db": 12.01, "side": "low"}


@pytest.mark.parametrize("name, message", [
    ("records_table_no_revision.csv", "no Revision line"),
    ("records_table_short_row.csv", "2 cells against 3 columns"),
    ("conversion.csv", "tools/record_conversion.py (make record-conversion) makes it"),
])
def test_bad_or_missing_tables_fail(name, message, tmp_path):
    records = tool("records")
    folder = tmp_path if name == "conversion.csv" else CASES
    with pytest.raises(records.RecordError, match=message.replace("(", r"\(").replace(")", r"\)")) as error:
        records.read_table(folder / name)
    print(error.value)


def test_a_missing_record_stops_the_plots(tmp_path, monkeypatch, capsys):
    plots = tool("plots")
    monkeypatch.setattr(plots.records, "DATA", tmp_path)
    status = plots.main(["trimmed"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "trimmed_samples.csv is missing" in error and "make record-trimmed" in error


# trimmed samples

def test_every_printed_figure_of_every_sample_is_collected():
    names, table = tool("record_trimmed").collect(CASES / "records_trimmed_run", ["tt"], 2)
    print(names, table)
    assert names == ["lo_ft_untrimmed_dbc", "lo_ft_dbc", "trim_code", "model_lo_ft_dbc"]
    assert [row["lo_ft_dbc"] for row in table] == ["-41.862", "-37.963"]
    assert [row["trim_code"] for row in table] == ["-21", "8"]
    assert table[1]["model_lo_ft_dbc"] == "-39.500"


@pytest.mark.parametrize("run, samples, message", [
    ("records_trimmed_run", 3, "tt sample 3 did not run"),
    ("records_trimmed_garbled", 1, "'-41.8x62' is not a number"),
    ("records_trimmed_unfinished", 1, "prints no lo_ft_dbc, trim_code"),
])
def test_missing_garbled_or_unfinished_samples_fail(run, samples, message):
    module = tool("record_trimmed")
    with pytest.raises(module.records.RecordError, match=message) as error:
        module.collect(CASES / run, ["tt"], samples)
    print(error.value)
