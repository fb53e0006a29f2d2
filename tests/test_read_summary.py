import pytest

from holvex import read_summary

ROWS = ["read_typical", "read_linearity", "model_agreement"]
LOG = """column_read tt: deviation_pct=6.66, error_pct=0.0149, model_agreement_pct=0.079
row read_typical, missed on the schematic: 6.66 % of full scale (at most 3) at tt
row read_linearity, met on the schematic: 0.0149 % of full scale (at most 1.5) at tt
row model_agreement, met on the schematic: 0.079 % of full scale (at most 0.5) at tt
Not a sign-off.
"""
VALUES = """row,where,value,unit,netlist
read_typical,tt,6.66,% of full scale,schematic
read_linearity,tt,0.0149,% of full scale,schematic
model_agreement,tt,0.079,% of full scale,schematic
"""


def run_folder(tmp_path, values=VALUES, log=LOG):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(values)
    (tmp_path / "read.log").write_text(log)
    return tmp_path


def test_a_missed_row_is_named_and_the_read_passes(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert read_summary.main([str(folder), str(folder / "read.log"), *ROWS]) == 0
    printed = capsys.readouterr().out
    assert "read_typical = 6.66 (missed)" in printed
    assert "read_linearity = 0.0149 (met)" in printed
    assert "Rows missed: read_typical;" in printed


def test_every_row_met(tmp_path, capsys):
    folder = run_folder(tmp_path, log=LOG.replace("read_typical, missed", "read_typical, met"))
    assert read_summary.main([str(folder), str(folder / "read.log"), *ROWS]) == 0
    assert "Every row met." in capsys.readouterr().out


def test_missed_rows_keep_the_order_asked_for():
    values = {"a": 1.0, "b": 2.0}
    verdicts = {"a": "missed", "b": "missed"}
    assert read_summary.summary(["b", "a"], values, verdicts)[1] == ["b", "a"]
    assert read_summary.summary(["a", "b"], values, verdicts)[1] == ["a", "b"]


def test_a_row_without_a_value_fails(tmp_path):
    folder = run_folder(tmp_path, values="row,where,value,unit,netlist\nread_typical,tt,6.66,%,schematic\n")
    assert read_summary.main([str(folder), str(folder / "read.log"), *ROWS]) == 1


def test_a_row_without_a_verdict_fails(tmp_path):
    log = "\n".join(line for line in LOG.splitlines() if "model_agreement," not in line)
    folder = run_folder(tmp_path, log=log)
    assert read_summary.main([str(folder), str(folder / "read.log"), *ROWS]) == 1


def test_a_garbled_value_fails(tmp_path):
    folder = run_folder(tmp_path, values=VALUES.replace("0.0149", "n/a"))
    assert read_summary.main([str(folder), str(folder / "read.log"), *ROWS]) == 1


def test_a_missing_values_file_fails(tmp_path):
    (tmp_path / "read.log").write_text(LOG)
    assert read_summary.main([str(tmp_path), str(tmp_path / "read.log"), *ROWS]) == 1


def test_a_file_without_columns_fails(tmp_path):
    folder = run_folder(tmp_path, values="")
    with pytest.raises(ValueError):
        read_summary.read_values(folder / "spec" / "values.csv")


def test_a_row_printed_met_and_missed_fails():
    with pytest.raises(ValueError):
        read_summary.read_verdicts(LOG + "row read_typical, met on the schematic: 1 %\n")
