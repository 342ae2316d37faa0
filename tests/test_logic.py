"""Readers of the sequencer's flow and logic benches: known answers, and garbled or missing input failing."""

import shutil
from pathlib import Path

import pytest

from stab import flow, icarus, logic, reset

ROOT = Path(__file__).resolve().parents[1]

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 7.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2
"""

STA_SLOW = "report...\nsta slow setup_slack_ns = 298.5868\nsta slow hold_slack_ns = 0.5727\n"
STA_FAST = "sta fast setup_slack_ns = 299.3458\nsta fast hold_slack_ns = -0.0123\n"


def test_route_figures_take_the_last_counts(tmp_path):
    empty = tmp_path / "drc.rpt"
    empty.write_text("")
    found = flow.route_figures(ROUTE_LOG, empty)
    assert found == {"drc_violations": 0, "antenna_nets": 2, "antenna_pins": 3, "violations": 2}


def test_drc_report_entries_count_when_the_log_says_fewer(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text(DRC_REPORT)
    found = flow.route_figures(ROUTE_LOG, report)
    assert found["drc_violations"] == 2
    assert found["violations"] == 4


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(OSError):
        flow.route_figures(ROUTE_LOG, tmp_path / "none.rpt")


@pytest.mark.parametrize("drop", ["DRT-0199", "ANT-0002", "ANT-0001"])
def test_route_log_without_a_count_fails(tmp_path, drop):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    garbled = "\n".join(line for line in ROUTE_LOG.splitlines() if drop not in line)
    with pytest.raises(ValueError):
        flow.route_figures(garbled, report)


def test_slack_known_answer():
    found = flow.slack_figures([STA_SLOW, STA_FAST])
    assert found == {"setup_slack_slow_ns": 298.5868, "hold_slack_slow_ns": 0.5727,
                     "setup_slack_fast_ns": 299.3458, "hold_slack_fast_ns": -0.0123}


@pytest.mark.parametrize("texts", [
    [STA_SLOW],                                                        # a corner missing
    [STA_SLOW, STA_FAST.replace("-0.0123", "abc")],                    # unreadable
    [STA_SLOW, STA_FAST.replace("-0.0123", "inf")],                    # no constrained path
    [STA_SLOW, STA_FAST.replace("-0.0123", "1e30")],
    [STA_SLOW, STA_SLOW, STA_FAST],                                    # twice
    [STA_SLOW, STA_FAST.replace("hold_slack_ns", "hold_slack")],       # garbled name
])
def test_slack_garbled_fails(texts):
    with pytest.raises(ValueError):
        flow.slack_figures(texts)


def test_flow_main_prints_figures(tmp_path, capsys):
    (tmp_path / "route.log").write_text(ROUTE_LOG)
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "slow.log").write_text(STA_SLOW)
    (tmp_path / "fast.log").write_text(STA_FAST)
    code = flow.main(["--route-log", str(tmp_path / "route.log"), "--drc", str(tmp_path / "drc.rpt"),
                      "--sta", str(tmp_path / "slow.log"), "--sta", str(tmp_path / "fast.log")])
    assert code == 0
    out = capsys.readouterr().out
    assert "violations = 2\n" in out
    assert "hold_slack_fast_ns = -0.0123\n" in out


def test_flow_main_fails_on_a_missing_report(tmp_path):
    (tmp_path / "route.log").write_text(ROUTE_LOG)
    code = flow.main(["--route-log", str(tmp_path / "route.log"), "--drc", str(tmp_path / "drc.rpt"),
                      "--sta", str(tmp_path / "slow.log")])
    assert code == 1


def test_icarus_figures_known_answer_and_garbled():
    text = "FAIL at 1 ns: x\nchecks = 12\nfailures = 3\n$finish called\n"
    assert icarus.figures(text, ["checks", "failures"]) == {"checks": 12, "failures": 3}
    with pytest.raises(ValueError):
        icarus.figures("checks = 12\nfailures = three\n", ["checks", "failures"])
    with pytest.raises(ValueError):
        icarus.figures("checks = 12\nchecks = 13\nfailures = 0\n", ["checks", "failures"])


def test_reset_judge():
    assert reset.judge("started_unknown = 1\nchecks = 20\nunknown_outputs = 2\n", "rtl") == 2
    with pytest.raises(ValueError):
        reset.judge("started_unknown = 0\nchecks = 20\nunknown_outputs = 0\n", "rtl")
    with pytest.raises(ValueError):
        reset.judge("started_unknown = 1\nchecks = 0\nunknown_outputs = 0\n", "rtl")
    with pytest.raises(ValueError):
        reset.judge("started_unknown = 1\nchecks = 20\n", "rtl")


def test_logic_judge():
    assert logic.judge("wakeups = 20\nchecks = 100\nfailures = 0\n", "rtl") == (0, 100)
    assert logic.judge("wakeups = 3\nchecks = 100\nfailures = 5\n", "rtl") == (5, 100)
    with pytest.raises(ValueError):
        logic.judge("wakeups = 3\nchecks = 100\nfailures = 0\n", "rtl")
    with pytest.raises(ValueError):
        logic.judge("wakeups = 20\nchecks = 0\nfailures = 0\n", "rtl")
    with pytest.raises(ValueError):
        logic.judge("wakeups = 20\nchecks = 100\n", "rtl")


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus")


@needs_icarus
def test_reset_bench_catches_a_register_without_clear(tmp_path):
    """The reset bench on the RTL passes, and fails once the counter loses its asynchronous clear."""
    rtl = (ROOT / "rtl/stab_seq.sv").read_text()
    clean = icarus.simulate([ROOT / "rtl/stab_seq.sv", ROOT / reset.BENCH], tmp_path, "clean")
    assert reset.judge(clean, "clean") == 0
    cut = rtl.replace("  always_ff @(posedge gclk or posedge pd)\n    if (pd)                            count <= '0;\n"
                      "    else if", "  always_ff @(posedge gclk)\n    if")
    assert cut != rtl
    (tmp_path / "cut.sv").write_text(cut)
    text = icarus.simulate([tmp_path / "cut.sv", ROOT / reset.BENCH], tmp_path, "cut")
    assert reset.judge(text, "cut") > 0


@needs_icarus
def test_compile_error_fails(tmp_path):
    (tmp_path / "broken.sv").write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(ValueError):
        icarus.simulate([tmp_path / "broken.sv"], tmp_path, "broken")


def test_missing_netlist_fails(tmp_path):
    for path in ["rtl/stab_seq.sv", reset.BENCH]:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    with pytest.raises(OSError):
        reset.figures(tmp_path, tmp_path / "run")
