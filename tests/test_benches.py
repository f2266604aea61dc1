import sys
from pathlib import Path

import numpy as np
import pytest

from freta import runs, sweep
from freta.measure import MeasurementError

from test_measure import edge_wave

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import timing  # noqa: E402


def tokens(lines):
    """Deck lines with continuations joined and comments dropped, split into words."""
    joined = []
    for line in lines:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


# SWEEP INPUT

def test_sweep_input_at_cycle_ten_is_the_convert_bench():
    assert tokens(runs.sweep_input(sweep.FIRST_LEVEL_CYCLE)) == tokens(runs.sweep_lines())


def test_sweep_input_moves_with_its_first_cycle():
    line = next(line for line in runs.sweep_input(161) if line.startswith("vinp"))
    words = line.split()
    # level 1 is applied 3 ns into the first level's cycle, the last over-range level 18 cycles later
    assert words[5] == "647n" and "lev(0)" in words[6]
    assert words[7] == "647.05n" and "lev(1)" in words[8]
    assert words[-2] == "715.05n" and words[-1] == "{vcm_in+0.3})"


def test_sweep_input_before_the_first_cycle_fails():
    with pytest.raises(runs.BenchError):
        runs.sweep_input(0)


def test_sweep_times_follow_the_first_cycle():
    intervals = list(np.linspace(-50e-12, 50e-12, 17)) + [-60e-12, 60e-12]
    time = np.linspace(0, 100e-9, 200001)
    starts = [k * sweep.PERIOD + sweep.PERIOD / 2 + 0.8e-9 for k in range(3, 3 + len(intervals))]
    columns = {"time": time, "outn": edge_wave(time, starts, width=0.8e-9),
               "outp": edge_wave(time, [s + d for s, d in zip(starts, intervals)], width=0.8e-9)}
    curve, over = sweep.sweep_times(columns, 3)
    assert curve[0] == pytest.approx(-50e-12, abs=0.1e-12)
    assert over[1] == pytest.approx(60e-12, abs=0.1e-12)


# TIMING BENCH

def timing_columns(cycle, early, late, ref, trip_clear, output_clear):
    """Edges of one conversion, in ns from the cycle's start; OUTP is the later output."""
    time = np.linspace(0, (cycle + 3) * sweep.PERIOD, 400001)
    origin = cycle * sweep.PERIOD * 1e9

    def pulse(rise, fall):
        return edge_wave(time, [(origin + rise) * 1e-9], width=(fall - rise) * 1e-9)

    return {"time": time, "outp": pulse(late, output_clear + 0.05), "outn": pulse(early, output_clear),
            "ref": pulse(ref, 6.0), "tripp": pulse(2.6, trip_clear), "tripn": pulse(2.5, trip_clear + 0.1)}


def test_timing_edges_of_a_known_cycle():
    columns = timing_columns(12, early=3.4, late=3.6, ref=4.1, trip_clear=4.2, output_clear=4.5)
    latest, ref, trips, outputs = timing.edges_of_cycle(columns, 12, 1.2)
    assert latest == pytest.approx(3.6, abs=1e-3)
    assert ref == pytest.approx(4.1, abs=1e-3)
    assert trips == pytest.approx(4.2, abs=1e-3)
    assert outputs == pytest.approx(4.5, abs=1e-3)


def test_timing_takes_the_later_output_in_either_order():
    first = timing_columns(12, early=3.4, late=3.6, ref=4.1, trip_clear=4.2, output_clear=4.5)
    second = dict(first, outp=first["outn"], outn=first["outp"])
    assert timing.edges_of_cycle(second, 12, 1.2)[0] == pytest.approx(3.6, abs=1e-3)


def test_timing_without_ref_fails():
    columns = timing_columns(12, early=3.4, late=3.6, ref=4.1, trip_clear=4.2, output_clear=4.5)
    columns["ref"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError, match="REF"):
        timing.edges_of_cycle(columns, 12, 1.2)
