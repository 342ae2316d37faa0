import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from results_table import table, worst  # noqa: E402

MAX_ROW = {"name": "delay", "figure": "delay.tpd_ns", "max": 500, "unit": "ns"}
MIN_ROW = {"name": "range", "figure": "trim.range_pos_mv", "min": 12, "unit": "mV"}


@pytest.mark.parametrize("values", [[250.0, 300.0], [300.0, 250.0]])
def test_worst_of_a_max_row_is_the_largest_in_either_order(values):
    assert worst(MAX_ROW, values) == 300.0


@pytest.mark.parametrize("values", [[13.0, 16.0], [16.0, 13.0]])
def test_worst_of_a_min_row_is_the_smallest_in_either_order(values):
    assert worst(MIN_ROW, values) == 13.0


def test_two_sided_row_takes_the_least_margin():
    row = {"name": "shift", "min": 0.7, "max": 1.3}
    assert worst(row, [0.75, 1.2]) == 0.75
    assert worst(row, [1.25, 0.9]) == 1.25


def test_table_places_values_by_corner_and_judges_them():
    records = [{"row": "delay", "where": "tt", "value": "250", "netlist": "schematic"},
               {"row": "delay", "where": "ss_cold", "value": "300", "netlist": "schematic"},
               {"row": "delay", "where": "ff_hot", "value": "510", "netlist": "schematic"},
               {"row": "range", "where": "ss_cold thr_mv=50", "value": "13.1", "netlist": "schematic"}]
    one_corner = dict(MIN_ROW, corners=["ss_cold"])
    text = table([MAX_ROW, one_corner, {"name": "model", "figure": "model.threshold_error_mv", "max": 1}],
                 records).splitlines()
    assert text[2] == "| delay | max 500 ns | 250 | 300 | 510 | schematic | missed |"
    assert text[3] == "| range | min 12 mV |  | 13.1 |  | schematic | met |"
    assert text[4] == "| model | max 1 |  |  |  | not built yet | open |"


def test_a_corner_without_a_value_is_not_met():
    records = [{"row": "range", "where": "tt", "value": "13.1", "netlist": "schematic"}]
    assert table([MIN_ROW], records).splitlines()[2].endswith("| not measured at ss_cold, ff_hot |")


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        table([MAX_ROW], [{"row": "delay", "where": "nokit_corner", "value": "1"}])


def test_model_and_logic_rows_name_their_source():
    records = [{"row": "agree", "where": "tt", "value": "0.3", "netlist": "schematic"},
               {"row": "slack", "where": "tt", "value": "0.1", "netlist": "configured"}]
    rows = [{"name": "agree", "figure": "model.threshold_error_mv", "max": 1, "corners": ["tt"]},
            {"name": "slack", "figure": "flow.hold_slack_fast_ns", "min": 0, "corners": ["tt"]}]
    text = table(rows, records).splitlines()
    assert text[2] == "| agree | max 1 | 0.3 |  |  | model | met |"
    assert text[3] == "| slack | min 0 | 0.1 |  |  | routed layout | met |"
