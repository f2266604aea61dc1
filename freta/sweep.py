import numpy as np

from freta import measure

# Timing of the 17-level sweep deck (benches/convert.sp): a 4 ns cycle whose conversion
# half starts at 2 ns; level j is converted in cycle j + 10, the over-range levels in 27 and 28.
PERIOD = 4e-9
FIRST_LEVEL_CYCLE = 10
LEVELS = np.linspace(-0.4, 0.4, 17)
OVER_RANGE = (-0.6, 0.6)
LEVEL_VOLTS = 0.6


def conversion_windows(cycles):
    # At ss_cold the output edges come up to 0.4 ns after the next clock edge, before the latches
    # reset, so a window runs on to the next conversion half.
    return [(k * PERIOD + PERIOD / 2, (k + 1) * PERIOD + PERIOD / 2) for k in cycles]


def sweep_times(columns, first_cycle=FIRST_LEVEL_CYCLE):
    """Output times of the 17 levels and of the two over-range levels, in seconds."""
    curve = measure.output_intervals(columns, conversion_windows(range(first_cycle, first_cycle + 17)), LEVEL_VOLTS)
    over = measure.output_intervals(columns, conversion_windows([first_cycle + 17, first_cycle + 18]), LEVEL_VOLTS)
    return curve, over


def figures(curve, over, prefix=""):
    """{name: value} of a sweep, times in ps."""
    found = {f"{prefix}t_{index:02d}_ps": value * 1e12 for index, value in enumerate(curve)}
    found[f"{prefix}span_ps"] = measure.span(curve) * 1e12
    found[f"{prefix}inl_pct"] = measure.nonlinearity_pct(LEVELS, curve)
    found[f"{prefix}min_step_ratio"] = measure.min_step_ratio(curve)
    found[f"{prefix}compression_pct"] = measure.compression_pct(curve[16] - curve[8], curve[12] - curve[8])
    found[f"{prefix}fold_ps"] = min(over[1] - curve[16], curve[0] - over[0]) * 1e12
    return found
