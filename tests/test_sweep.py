import os

import numpy as np
import pytest

from freta import measure, post, runs, sweep
from freta.measure import MeasurementError
from freta.runs import BenchError, environment

from test_measure import edge_wave, write_wrdata


def sweep_columns(intervals, delay=0.8e-9):
    """OUTP and OUTN edges of the sweep deck's cycles, OUTN a delay after each conversion starts."""
    time = np.linspace(0, 120e-9, 240001)
    cycles = range(sweep.FIRST_LEVEL_CYCLE, sweep.FIRST_LEVEL_CYCLE + len(intervals))
    starts = [k * sweep.PERIOD + sweep.PERIOD / 2 + delay for k in cycles]
    outn = edge_wave(time, starts, width=0.8e-9)
    outp = edge_wave(time, [start + interval for start, interval in zip(starts, intervals)], width=0.8e-9)
    return {"time": time, "outp": outp, "outn": outn}


def test_sweep_reads_levels_in_order():
    intervals = list(np.linspace(-50e-12, 50e-12, 17)) + [-60e-12, 60e-12]
    curve, over = sweep.sweep_times(sweep_columns(intervals))
    assert curve[0] == pytest.approx(-50e-12, abs=0.1e-12)
    assert curve[16] == pytest.approx(50e-12, abs=0.1e-12)
    assert over[0] == pytest.approx(-60e-12, abs=0.1e-12)
    found = sweep.figures(curve, over)
    assert found["span_ps"] == pytest.approx(100, abs=0.2)
    assert found["min_step_ratio"] == pytest.approx(1, abs=0.01)
    assert found["fold_ps"] == pytest.approx(10, abs=0.2)


def test_edges_after_the_next_clock_edge_stay_in_their_cycle():
    intervals = list(np.linspace(-50e-12, 50e-12, 17)) + [-60e-12, 60e-12]
    curve, over = sweep.sweep_times(sweep_columns(intervals, delay=2.3e-9))
    assert curve[0] == pytest.approx(-50e-12, abs=0.1e-12)
    assert curve[16] == pytest.approx(50e-12, abs=0.1e-12)
    assert over[1] == pytest.approx(60e-12, abs=0.1e-12)


def test_a_fold_at_full_scale_shows():
    intervals = list(np.linspace(-50e-12, 50e-12, 17)) + [-60e-12, 20e-12]
    found = sweep.figures(*sweep.sweep_times(sweep_columns(intervals)))
    assert found["fold_ps"] == pytest.approx(-30, abs=0.2)


def test_compression_of_a_compressive_curve_is_positive():
    levels = sweep.LEVELS
    curve = 1e-10 * levels - 0.3e-10 * levels ** 3
    found = sweep.figures(curve, np.array([curve[0] - 1e-12, curve[16] + 1e-12]))
    assert found["compression_pct"] > 0


def test_post_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["convert"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_with_an_empty_output_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "convert.dat").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["convert"]) == 1
    assert "empty" in capsys.readouterr().err


def test_post_of_an_unknown_bench_fails():
    assert post.main(["nokit"]) == 2


def test_post_convert_prints_figures(monkeypatch, tmp_path, capsys):
    intervals = list(np.linspace(-50e-12, 50e-12, 17)) + [-60e-12, 60e-12]
    columns = sweep_columns(intervals)
    write_wrdata(tmp_path / "convert.dat", columns["time"], columns["outp"], columns["outn"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["convert"]) == 0
    assert "span_ps = 100" in capsys.readouterr().out


def test_offset_takes_the_larger_code(monkeypatch, tmp_path, capsys):
    for code, zero in ((0, 1e-12), (31, -3e-12)):
        time = np.linspace(0, 24e-9, 48001)
        starts = [k * 4e-9 + 2.8e-9 for k in post.OFFSET_CYCLES]
        outn = edge_wave(time, starts, width=0.8e-9)
        outp = edge_wave(time, [s + d for s, d in zip(starts, (-50e-12, zero, 50e-12))], width=0.8e-9)
        write_wrdata(tmp_path / f"offset_{code}.dat", time, outp, outn)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["offset"]) == 0
    assert "offset_pct = -3" in capsys.readouterr().out


def test_bench_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        environment("SIGNOFF_HEADER")


def test_power_adds_the_reference_current(monkeypatch, tmp_path, capsys):
    time = np.linspace(0, 110e-9, 11001)
    write_wrdata(tmp_path / "power.dat", time, np.full_like(time, 1.2), np.full_like(time, 0.5e-3), np.full_like(time, 10e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["power"]) == 0
    assert "power_mw = 0.612" in capsys.readouterr().out


def test_cpu_ticks_of_this_process_and_of_none():
    assert runs.cpu_ticks(os.getpid()) >= 0
    assert runs.cpu_ticks(2 ** 31) is None


def test_a_run_that_stops_using_cpu_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "POLL_SECONDS", 0.05)
    monkeypatch.setattr(runs, "STALL_POLLS", 4)
    with pytest.raises(BenchError, match="stalled"):
        runs.run_watched(["sleep", "30"], tmp_path, tmp_path / "sleep.log")


def test_a_run_that_ends_gives_its_exit_code(tmp_path):
    assert runs.run_watched(["sh", "-c", "echo done; exit 3"], tmp_path, tmp_path / "sh.log") == 3
    assert (tmp_path / "sh.log").read_text() == "done\n"


def test_the_sweep_input_comes_from_the_convert_bench():
    lines = runs.sweep_lines()
    assert any(line.startswith("vinp ") for line in lines)
    assert any(line.startswith("rinn ") for line in lines)
    assert not any(line.lower().startswith(("xdut", "vdd", ".control")) for line in lines)


def test_post_ta_fits_every_code_and_fails_on_a_missing_one(monkeypatch, tmp_path, capsys):
    from test_measure import INTERVALS, write_intervals
    for code, tau, offset_delay in ((0, 109e-12, 124e-12), (16, 143e-12, 77e-12)):
        write_intervals(tmp_path / f"ta_c{code}.txt", 39.5, INTERVALS, measure.ta_law(INTERVALS, tau, offset_delay, through=1.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ta"]) == 1
    assert "ta_c31" in capsys.readouterr().err
    write_intervals(tmp_path / "ta_c31.txt", 39.5, INTERVALS, measure.ta_law(INTERVALS, 175e-12, 61e-12, through=1.0))
    assert post.main(["ta"]) == 0
    assert "tau_c0_ps = 109" in capsys.readouterr().out
