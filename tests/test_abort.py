# Reset in the ramp, post-processing

import numpy as np

from test_post import T0, bus_waves, clock_wave, digital, run_post, write_wrdata


def write_abort(folder, aborted_valid=False, offset=0.4e-3, resets=1):
    edges = 2e-9 + T0 * np.arange(500)
    first = edges[16] + 0.5 * T0
    reset = edges[130] + 0.3 * T0
    second = edges[172] + 0.5 * T0
    rise = second + 1.3e-6
    rst_edges = [20e-9, reset, reset + 2 * T0][:1 + 2 * resets]
    valid_edges = ([edges[140], edges[141]] if aborted_valid else []) + [rise, rise + T0]
    rep = 0.5
    columns = {
        "trig": digital([first, first + 3e-9, second, second + 3e-9]),
        "clk": clock_wave(edges, T0),
        "rst_n": digital(rst_edges),
        "valid": digital(valid_edges),
        **bus_waves([(rise, 135)]),
        "cap": (np.array([0, second - 2e-9, second, second + 12.5e-9, 3.2e-6]),
                np.array([rep, rep + offset, rep + offset, rep + 0.5, rep + 0.5])),
        "rep": (np.array([0, 3.2e-6]), np.array([rep, rep])),
    }
    write_wrdata(folder / "abort.dat", 3.2e-6, columns)
    return second


def test_abort_clean(tmp_path):
    second = write_abort(tmp_path)
    code, figures, log = run_post("abort", tmp_path)
    assert code == 0, log
    assert figures["aborted_valids"] == 0
    assert abs(figures["restart_offset_mv"] - 0.4) < 1e-6
    assert figures["code"] == 135

    # Interval from the second trigger to the second edge after it
    length = 1.5 * T0
    assert figures["code_error"] == 135 - (int(np.floor(length / (T0 / 128) + 0.5)) - 64)


def test_abort_counts_a_valid_of_the_aborted_conversion(tmp_path):
    write_abort(tmp_path, aborted_valid=True)
    _, figures, _ = run_post("abort", tmp_path)
    assert figures["aborted_valids"] == 1


def test_abort_offset_below_the_replica_is_positive(tmp_path):
    write_abort(tmp_path, offset=-1.5e-3)
    _, figures, _ = run_post("abort", tmp_path)
    assert abs(figures["restart_offset_mv"] - 1.5) < 1e-6


def test_abort_without_reset_fails(tmp_path):
    write_abort(tmp_path, resets=0)
    code, figures, log = run_post("abort", tmp_path)
    assert code == 1 and figures == {} and "reset" in log


def test_abort_missing_file_fails(tmp_path):
    code, figures, log = run_post("abort", tmp_path)
    assert code == 1 and figures == {} and "abort.dat" in log
