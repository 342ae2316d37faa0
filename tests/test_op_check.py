import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from op_check import main  # noqa: E402

CLEAN = "Note: Starting source stepping\nNote: Source stepping completed\n"
FALLEN = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def write(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_clean_logs_pass(tmp_path):
    write(tmp_path / "delay" / "tt", CLEAN)
    write(tmp_path / "delay" / "ff_hot", CLEAN)
    assert main([str(tmp_path)]) == 0


def test_one_fallback_fails(tmp_path):
    write(tmp_path / "delay" / "tt", CLEAN)
    write(tmp_path / "startup" / "ss_cold", FALLEN)
    assert main([str(tmp_path)]) == 1


def test_fault_copies_are_left_out(tmp_path):
    write(tmp_path / "delay" / "tt", CLEAN)
    write(tmp_path / "faults" / "startup_open" / "startup" / "tt", FALLEN)
    assert main([str(tmp_path)]) == 0


def test_no_log_or_no_folder_fails(tmp_path):
    assert main([str(tmp_path)]) == 1
    assert main([str(tmp_path / "missing")]) == 1


def test_command_bench_decks_are_read(tmp_path):
    write(tmp_path / "delay" / "tt", CLEAN)
    blocks = tmp_path / "model" / "tt" / "threshold"
    blocks.mkdir(parents=True)
    (blocks / "threshold.sp").write_text("* deck\n")
    (blocks / "threshold.log").write_text(FALLEN)
    assert main([str(tmp_path)]) == 1


def test_logs_of_other_tools_are_left_alone(tmp_path):
    write(tmp_path / "delay" / "tt", CLEAN)
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "model_trim.log").write_text(FALLEN)
    assert main([str(tmp_path)]) == 0
