import numpy as np
import pytest

from freta import post, sweep
from freta.measure import MeasurementError

STEP = 5e-12
STOP = 46e-9


def clock(time, start, width, period=sweep.PERIOD, high=1.2, edge=50e-12):
    """Trapezoid pulses of the given width, one per period from start."""
    phase = np.mod(time - start, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((width - phase) / edge + 1, 0, 1)
    return high * np.minimum(rising, falling) * (time >= start)


def output_edges(time, edges):
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, 1.2 * np.clip((time - edge) / 30e-12 + 0.5, 0, 1) * (time < edge + 1e-9))
    return value


def sampling_columns(intervals, droop_tap=0.030, droop_input=0.030):
    """TRK high for the first 2 ns of each cycle, DIS from 2.2 ns, OUTN at 3 ns, OUTP T later, and
    C_S falling by a droop between TRK's fall and DIS's rise."""
    time = np.arange(0, STOP, STEP)
    trk = clock(time, 0, 1.95e-9)
    dis = clock(time, 2.2e-9, 1.6e-9)
    cycles = post.SAMPLING_CYCLES["tap"] + post.SAMPLING_CYCLES["input"]
    start_n = [k * sweep.PERIOD + 3e-9 for k in cycles]
    start_p = [edge + interval for edge, interval in zip(start_n, intervals)]
    vsp = np.full_like(time, 0.8)
    vsn = np.full_like(time, 0.8)
    for k in cycles:
        droop = droop_tap if k in post.SAMPLING_CYCLES["tap"] else droop_input
        after = (time > k * sweep.PERIOD + 2e-9) & (time < (k + 1) * sweep.PERIOD)
        vsp[after] -= droop
        vsn[after] -= droop / 2
    return {"time": time, "outp": output_edges(time, start_p), "outn": output_edges(time, start_n),
            "vsp": vsp, "vsn": vsn, "trk": trk, "dis": dis}


def test_equal_paths_give_no_difference():
    intervals = [100e-12, -100e-12, 52e-12, -52e-12] * 2
    found = post.sampling_figures(sampling_columns(intervals), 8)
    assert found["compression_tap_c8_pct"] == pytest.approx(100 * (1 - 200 / 208), rel=1e-3)
    assert found["compression_diff_c8_pct"] == pytest.approx(0, abs=1e-3)
    assert found["cs_change_tap_c8_mv"] == pytest.approx(-30, abs=0.1)
    assert found["cs_change_diff_c8_mv"] == pytest.approx(0, abs=0.01)


def test_differences_between_paths_are_signed():
    intervals = [100e-12, -100e-12, 52e-12, -52e-12, 104e-12, -104e-12, 52e-12, -52e-12]
    found = post.sampling_figures(sampling_columns(intervals, droop_tap=0.032, droop_input=0.030), 16)
    assert found["compression_input_c16_pct"] == pytest.approx(0, abs=1e-3)
    assert found["compression_diff_c16_pct"] == pytest.approx(100 * (1 - 200 / 208), rel=1e-3)
    assert found["cs_change_diff_c16_mv"] == pytest.approx(-2, abs=0.05)


def test_missing_conversion_fails():
    intervals = [100e-12, -100e-12, 52e-12, -52e-12] * 2
    columns = sampling_columns(intervals)
    columns["outp"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        post.sampling_figures(columns, 8)
