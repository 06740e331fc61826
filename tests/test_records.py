import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402
import model_records  # noqa: E402
from model.rectifier import ModelError  # noqa: E402
from test_model import ideal_parameters  # noqa: E402


# MODEL RECORDS
def test_settling_time_of_a_first_order_averager():
    assert model_records.settling_time(ideal_parameters(), 0.1, 0.95) == pytest.approx(5.0 * math.log(100), rel=1e-3)
    assert model_records.settling_time(ideal_parameters(tau=2.5), 0.95, 0.1) == pytest.approx(2.5 * math.log(100), rel=1e-3)


def test_records_refuse_a_missing_or_garbled_folder(tmp_path):
    with pytest.raises(ModelError):
        model_records.load(tmp_path, "typical")
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "model.json").write_text(json.dumps({"parameters": {"tau": 5.0}}))
    with pytest.raises(ModelError):
        model_records.load(tmp_path, "typical")
    (tmp_path / "typical" / "model.json").write_text("{not json")
    with pytest.raises(ModelError):
        model_records.load(tmp_path, "typical")


# DATASHEET TABLE
def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,configured\n"
                                                             for row, where, value in rows))
    return path


def test_characteristics_take_min_typical_and_max(tmp_path):
    rows = [(name, where, 1.0) for name, *_ in datasheet_table.ROWS for where in ("typical",)]
    rows = [row for row in rows if row[0] != "gain_8hz"]
    rows += [("gain_8hz", "slow_cold", 39.2), ("gain_8hz", "typical", 40.1), ("gain_8hz", "fast_hot", 40.8)]
    text = datasheet_table.characteristics(values_file(tmp_path, rows), "a run")
    block = text.split("Gain, piezo to filter output")[1].split("* -")[0]
    assert [line.strip("- ").strip() for line in block.strip().splitlines()[1:4]] == ["39.2", "40.1", "40.8"]


def test_characteristics_refuse_a_missing_row(tmp_path):
    rows = [(name, "typical", 1.0) for name, *_ in datasheet_table.ROWS if name != "model_agreement"]
    with pytest.raises(KeyError):
        datasheet_table.characteristics(values_file(tmp_path, rows), "a run")
