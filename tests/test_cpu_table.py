import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "verify"))
import cpu_table  # noqa: E402

LOG = "Circuit: deck\nTotal analysis time (seconds) = {}\n"


def deck_run(folder, *seconds):
    folder.mkdir(parents=True)
    for index, value in enumerate(seconds):
        (folder / f"deck{index}.sp").write_text("deck\n.end\n")
        (folder / f"deck{index}.log").write_text(LOG.format(value))
    return folder


def test_sums_each_deck_of_a_run(tmp_path):
    run = deck_run(tmp_path / "run", 12.5, 30.0)
    assert cpu_table.run_seconds(run) == pytest.approx(42.5)


def test_figures_printed_before_each_reset_add_up(tmp_path):
    run = deck_run(tmp_path / "run", 10.0)
    (run / "deck0.log").write_text(LOG.format(10.0) + LOG.format(25.0))
    assert cpu_table.run_seconds(run) == pytest.approx(35.0)


def test_command_bench_figure_wins(tmp_path):
    run = deck_run(tmp_path / "run", 12.5)
    (run / "command.log").write_text("gain_db = 1\ncpu_seconds = 300.0\n")
    assert cpu_table.run_seconds(run) == pytest.approx(300.0)


def test_log_without_cpu_fails(tmp_path):
    run = deck_run(tmp_path / "run", 12.5)
    (run / "deck0.log").write_text("Circuit: deck\nError: timestep too small\n")
    with pytest.raises(cpu_table.TallyError):
        cpu_table.run_seconds(run)


def test_deck_without_log_fails(tmp_path):
    run = deck_run(tmp_path / "run", 12.5)
    (run / "deck0.log").unlink()
    with pytest.raises(cpu_table.TallyError):
        cpu_table.run_seconds(run)


def test_logic_run_is_not_measured(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "command.log").write_text("failures = 0\n")
    assert cpu_table.run_seconds(run) is None


def test_corners_samples_and_faults(tmp_path):
    root = tmp_path / "watfold"
    deck_run(root / "spec/taps/tt_sample_1", 40.0)
    deck_run(root / "spec/taps/tt_sample_2", 20.0)
    deck_run(root / "spec/taps/ss_cold_sample_1", 50.0)
    deck_run(root / "spec/loop/ff_hot", 9.0)
    deck_run(root / "faults/crossed/run/spec/loop/tt", 8.0)
    table = cpu_table.tally(root)
    assert table["taps"] == {"tt": [40.0, 20.0], "ss_cold": [50.0]}
    assert table["loop"] == {"ff_hot": [9.0]}
    assert table["fault crossed: loop"] == {"tt": [8.0]}
    # the larger run is the max whichever order the runs come in
    assert "max 40.0" in cpu_table.cell([40.0, 20.0]) and "max 40.0" in cpu_table.cell([20.0, 40.0])


def test_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, "verify/cpu_table.py", str(tmp_path / "none")],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])
    assert done.returncode != 0 and "no such run folder" in done.stderr
