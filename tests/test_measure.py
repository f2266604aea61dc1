import numpy as np
import pytest

from freta import measure
from freta.measure import MeasurementError


def write_wrdata(path, time, *columns):
    rows = [" ".join(f"{t:.9e} {v:.9e}" for v in values) for t, values in zip(time, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


def edge_wave(time, edges, rise=30e-12, width=1e-9, high=1.2):
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, high * np.clip((time - edge) / rise + 0.5, 0, 1) * (time < edge + width))
    return value


# SIMULATOR OUTPUT

def test_read_wrdata_gives_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_wrdata(tmp_path / "out.dat", time, time * 2, time * 3)
    columns = measure.read_wrdata(tmp_path / "out.dat", ["a", "b"])
    assert columns["b"][-1] == pytest.approx(3e-9)
    assert columns["a"][5] == pytest.approx(1e-9)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no simulator output"):
        measure.read_wrdata(tmp_path / "absent.dat", ["a"])


def test_read_wrdata_empty_file_fails(tmp_path):
    (tmp_path / "out.dat").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        measure.read_wrdata(tmp_path / "out.dat", ["a"])


def test_read_wrdata_garbled_line_fails(tmp_path):
    (tmp_path / "out.dat").write_text("0 0\n1e-9 0.5\nError: timestep too small\n")
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        measure.read_wrdata(tmp_path / "out.dat", ["a"])


def test_read_wrdata_wrong_column_count_fails(tmp_path):
    (tmp_path / "out.dat").write_text("0 0 0 0\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasurementError, match="columns"):
        measure.read_wrdata(tmp_path / "out.dat", ["a"])


def test_read_wrdata_nan_fails(tmp_path):
    (tmp_path / "out.dat").write_text("0 0\n1e-9 nan\n")
    with pytest.raises(MeasurementError, match="nan"):
        measure.read_wrdata(tmp_path / "out.dat", ["a"])


# EDGES

def test_crossing_of_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.0, 1.2])
    assert measure.crossings(time, value, 0.6)[0] == pytest.approx(1.5e-9)
    assert measure.crossings(time, value, 0.6, rising=False).size == 0


def test_output_interval_sign_and_size():
    time = np.linspace(0, 8e-9, 80001)
    columns = {"time": time, "outp": edge_wave(time, [1.000e-9, 5.030e-9]), "outn": edge_wave(time, [1.040e-9, 5.000e-9])}
    intervals = measure.output_intervals(columns, measure.cycle_windows(0, 4e-9, 2), 0.6)
    assert intervals[0] == pytest.approx(-40e-12, abs=0.2e-12)
    assert intervals[1] == pytest.approx(30e-12, abs=0.2e-12)


def test_missing_edge_fails():
    time = np.linspace(0, 4e-9, 4001)
    columns = {"time": time, "outp": edge_wave(time, [1e-9]), "outn": np.zeros_like(time)}
    with pytest.raises(MeasurementError, match="no OUTN edge"):
        measure.output_intervals(columns, [(0, 4e-9)], 0.6)


# TRANSFER CURVE

def test_nonlinearity_of_a_known_bow():
    levels = np.linspace(-1, 1, 17)
    times = 100e-12 * levels + 1e-12 * (levels ** 2)
    # residual of x^2 against its best line over [-1, 1] on 17 points: largest at the ends
    fitted = np.polyval(np.polyfit(levels, levels ** 2, 1), levels)
    expected = 100 * np.max(np.abs(levels ** 2 - fitted)) * 1e-12 / 200e-12
    assert measure.nonlinearity_pct(levels, times) == pytest.approx(expected, rel=1e-9)
    assert measure.nonlinearity_pct(levels, 100e-12 * levels) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_scales_with_the_bow_not_the_span_unit():
    levels = np.linspace(-1, 1, 17)
    small = measure.nonlinearity_pct(levels, levels + 0.01 * levels ** 3)
    double = measure.nonlinearity_pct(levels, levels + 0.02 * levels ** 3)
    assert double / small == pytest.approx(2, rel=0.05)


def test_nonlinearity_of_a_falling_curve_fails():
    levels = np.linspace(-1, 1, 17)
    with pytest.raises(MeasurementError, match="not positive"):
        measure.nonlinearity_pct(levels, -levels)


def test_span_and_min_step_ratio():
    times = np.array([0.0, 1.0, 2.0, 2.5, 3.5])
    assert measure.span(times) == 3.5
    assert measure.min_step_ratio(times) == pytest.approx(0.5 / 0.875)
    assert measure.min_step_ratio(times[::-1]) < 0


def test_min_step_picks_the_smallest_in_either_order():
    assert measure.min_step_ratio([0, 1, 1.2, 3]) == pytest.approx(0.2)
    assert measure.min_step_ratio([0, 1.8, 2.0, 3]) == pytest.approx(0.2)


def test_compression_sign():
    assert measure.compression_pct(96e-12, 50e-12) == pytest.approx(4)
    assert measure.compression_pct(104e-12, 50e-12) == pytest.approx(-4)


def test_cubic_residual_of_a_pure_cubic_is_zero():
    levels = np.linspace(-0.4, 0.4, 17)
    assert measure.cubic_residual_pct(levels, 1e-10 * levels - 2e-10 * levels ** 3 + 5e-12) == pytest.approx(0, abs=1e-9)
    assert measure.cubic_residual_pct(levels, 1e-10 * levels + 1e-11 * levels ** 5) > 0


# OFFSET

def test_offset_sign_and_scale():
    assert measure.offset_pct(2e-12, 50e-12, -50e-12) == pytest.approx(2)
    assert measure.offset_pct(-2e-12, 50e-12, -50e-12) == pytest.approx(-2)


def test_larger_magnitude_in_both_orders():
    assert measure.larger_magnitude(1.0, -3.0) == -3.0
    assert measure.larger_magnitude(-3.0, 1.0) == -3.0
    assert measure.larger_magnitude(2.0, -0.5) == 2.0
    assert measure.larger_magnitude(-0.5, 2.0) == 2.0


# POWER

def test_mean_power_of_a_square_current():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where(time < 2e-9, 1e-3, 0.0)
    assert measure.mean_power(time, np.full_like(time, 1.2), current, 0, 4e-9) == pytest.approx(0.6e-3, rel=2e-3)


# TIME AMPLIFIER

INTERVALS = np.linspace(-40e-12, 40e-12, 9)


def test_ta_fit_recovers_tau_and_offset_delay():
    delta_out = measure.ta_law(INTERVALS, 100e-12, 120e-12)
    tau, offset_delay, residual = measure.fit_ta(INTERVALS, delta_out)
    assert tau == pytest.approx(100e-12, rel=1e-3)
    assert offset_delay == pytest.approx(120e-12, rel=1e-3)
    assert residual < 1e-15


def test_ta_fit_tells_tau_from_half_tau():
    tau, _, _ = measure.fit_ta(INTERVALS, measure.ta_law(INTERVALS, 50e-12, 120e-12))
    assert tau == pytest.approx(50e-12, rel=1e-3)


@pytest.mark.parametrize("tau, offset_delay", [(143e-12, 77e-12), (77e-12, 143e-12), (175e-12, 61e-12)])
def test_ta_fit_known_pair_with_pass_through(tau, offset_delay):
    delta_out = measure.ta_law(INTERVALS, tau, offset_delay, through=1.0)
    fitted_tau, fitted_offset, _ = measure.fit_ta(INTERVALS, delta_out, through=1.0)
    assert fitted_tau == pytest.approx(tau, rel=0.01)
    assert fitted_offset == pytest.approx(offset_delay, rel=0.01)


def test_ta_fit_pure_law_misreads_pass_through_data():
    delta_out = measure.ta_law(INTERVALS, 143e-12, 77e-12, through=1.0)
    tau, offset_delay, _ = measure.fit_ta(INTERVALS, delta_out)
    assert abs(tau / 143e-12 - 1) > 0.05 or abs(offset_delay / 77e-12 - 1) > 0.05


def test_ta_fit_with_a_small_edge_error():
    jitter = 0.3e-12 * np.array([1, -1, 1, -1, 0, 1, -1, 1, -1])
    tau, offset_delay, residual = measure.fit_ta(INTERVALS, measure.ta_law(INTERVALS, 143e-12, 77e-12) + jitter)
    assert tau == pytest.approx(143e-12, rel=0.05)
    assert offset_delay == pytest.approx(77e-12, rel=0.05)
    assert 0.1e-12 < residual < 0.5e-12


def test_ta_fit_of_swapped_outputs_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        measure.fit_ta(INTERVALS, -measure.ta_law(INTERVALS, 100e-12, 120e-12))


def test_ta_fit_of_a_compressive_curve_fails():
    with pytest.raises(MeasurementError, match="no expansion"):
        measure.fit_ta(INTERVALS, 3 * INTERVALS - 2e20 * INTERVALS ** 3)


def test_ta_fit_of_garbled_intervals_fails():
    scrambled = measure.ta_law(INTERVALS, 100e-12, 120e-12)[[4, 0, 8, 2, 6, 1, 7, 3, 5]]
    with pytest.raises(MeasurementError):
        measure.fit_ta(INTERVALS, scrambled)
    with pytest.raises(MeasurementError, match="nan"):
        measure.fit_ta(INTERVALS, np.where(INTERVALS > 0, np.nan, INTERVALS))
    with pytest.raises(MeasurementError, match="equal length"):
        measure.fit_ta(INTERVALS, INTERVALS[:-1])


def test_ta_window_and_span():
    x_full, ratio, span = measure.ta_window_and_span(100e-12, 120e-12, 30e-12)
    assert x_full == pytest.approx(0.25)
    assert ratio == pytest.approx(1.0)
    assert span == pytest.approx(400e-12 * np.arctanh(0.25))
    assert measure.ta_window_and_span(100e-12, 120e-12, 60e-12)[1] > measure.ta_window_and_span(100e-12, 120e-12, 30e-12)[1]
    assert measure.ta_window_and_span(100e-12, 30e-12, 40e-12)[2] == np.inf


def write_intervals(path, half_span_ps, delta_in, delta_out):
    path.write_text(f"{half_span_ps}\n" + "".join(f"{a * 1e12:.6f} {b * 1e12:.6f}\n" for a, b in zip(delta_in, delta_out)))


def test_ta_figures_from_a_bench_file(tmp_path):
    write_intervals(tmp_path / "ta_c16.txt", 39.5, INTERVALS, measure.ta_law(INTERVALS, 143e-12, 77e-12, through=1.0))
    found = measure.ta_figures(tmp_path / "ta_c16.txt", 16)
    assert found["tau_c16_ps"] == pytest.approx(143, rel=0.01)
    assert found["toff_c16_ps"] == pytest.approx(77, rel=0.01)
    assert found["xfs_c16"] == pytest.approx(39.5 / 77, rel=0.01)
    assert found["span_c16_ps"] == pytest.approx(79 + 4 * 143 * np.arctanh(39.5 / 77), rel=0.02)


def test_ta_figures_of_a_garbled_file_fail(tmp_path):
    (tmp_path / "ta_c0.txt").write_text("39.5\n-40 -120\n0 0.5\nError: no such vector\n")
    with pytest.raises(MeasurementError, match="not a list of numbers"):
        measure.ta_figures(tmp_path / "ta_c0.txt", 0)
    (tmp_path / "ta_c31.txt").write_text("39.5\n-40 -120\n0\n")
    with pytest.raises(MeasurementError, match="pairs"):
        measure.ta_figures(tmp_path / "ta_c31.txt", 31)
    with pytest.raises(MeasurementError, match="no TA intervals"):
        measure.ta_figures(tmp_path / "absent.txt", 0)
