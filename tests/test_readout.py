"""The code, decision and offset readout of transistor-level runs."""

import numpy as np
import pytest

from ctdsm import coefficients, design
from ctdsm.readout import (ALPHA, ReadoutError, code_error_pct, decision_errors, end_run_max, node_at, node_before,
                           offset_of, read_named, time_mean, window, wrong_codes)
from ctdsm.simulate import run

PERIOD = 50e-9
VDD = 1.8
HALF = VDD / 2


def ramp(time, moments, levels, edge=0.2e-9):
    """Piecewise-constant levels[k] from moments[k], joined by straight edges."""
    wave = np.full(time.size, float(levels[0]))
    for moment, before, after in zip(moments[1:], levels[:-1], levels[1:]):
        share = np.clip((time - moment) / edge, 0.0, 1.0)
        wave = np.where(time >= moment, before + (after - before) * share, wave)
    return wave


def record_of(codes, y=None, drops=(), points=200):
    """A loop record in which cycle k samples y[k] at CLKB's edge and its code reaches T 0.5 ns after CLKD rises.

    drops lists (cycle, bit) pairs whose bit falls back to 0 at CLKD's falling edge, as a flip-flop stepped
    over by the solver does."""
    cycles = len(codes)
    y = np.array([(2 * c - 7) / 7 for c in codes]) if y is None else np.asarray(y, dtype=float)
    time = np.linspace(0, (cycles + 1) * PERIOD, (cycles + 1) * points + 1)
    starts = np.arange(cycles + 1) * PERIOD
    clock = lambda delay: HALF + HALF * np.sign(np.sin(2 * np.pi * (time - delay) / PERIOD) + 1e-12)
    record = {"time": time, "xdut.clkb": clock(0.3e-9), "xdut.clkd": clock(3.5e-9)}
    loads = np.concatenate([[0.0], starts[:cycles] + 4.0e-9])
    for bit in range(7):
        levels = [0.0] + [VDD if code > bit else 0.0 for code in codes]
        wave = ramp(time, loads, levels)
        for cycle, dropped in drops:
            if dropped == bit:
                wave = np.where((time > starts[cycle] + 28.5e-9) & (time < starts[cycle + 1] + 4e-9), 0.0, wave)
        record[f"t{bit + 1}"] = wave
    node = ramp(time, np.concatenate([[0.0], starts[1:cycles] - 20e-9]), y)
    record["xdut.yp"], record["xdut.yn"] = HALF + ALPHA * node / 2, HALF - ALPHA * node / 2
    return record


def write_named(path, record):
    names = list(record)
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([record[name] for name in names]), header=header, comments="")


def errors_of(record, cycles):
    return decision_errors(record, window(record, 0.0, cycles, HALF), HALF)


CODES = [3, 4, 3, 5, 4, 2, 3, 4, 6, 1, 4, 3]


def test_codes_read_back(tmp_path):
    write_named(tmp_path / "codes.txt", record_of(CODES))
    record = read_named(tmp_path / "codes.txt")
    assert list(window(record, 0.0, len(CODES) - 1, HALF).ones) == CODES[:-1]


def test_window_opens_at_the_first_edge_after_start():
    record = record_of(CODES)
    assert list(window(record, 2.1 * PERIOD, 4, HALF).ones) == CODES[3:7]


def test_clean_record_has_no_decision_error():
    assert errors_of(record_of(CODES), len(CODES) - 1) == 0


def test_one_spurious_all_ones_code_counts_once():
    codes = list(CODES)
    codes[5] = 7
    y = [(2 * c - 7) / 7 for c in CODES]
    assert errors_of(record_of(codes, y=y), len(codes) - 1) == 1


def test_a_bit_dropping_mid_cycle_counts_once():
    assert errors_of(record_of(CODES, drops=[(4, 1)]), len(CODES) - 1) == 1


def test_one_level_off_next_to_a_threshold_is_no_error():
    y = [(2 * c - 7) / 7 for c in CODES]
    y[3] = 4 / 7 - 0.05          # just below the threshold between codes 5 and 6, decided as 6
    codes = list(CODES)
    codes[3] = 6
    assert errors_of(record_of(codes, y=y), len(codes) - 1) == 0
    y[3] = 4 / 7 - 0.2           # more than half a step below it: an error
    assert errors_of(record_of(codes, y=y), len(codes) - 1) == 1


def test_wrong_codes_by_distance():
    assert list(wrong_codes([3, 3, 3, 5], [-0.1, 0.1, 0.45, 0.0])) == [False, False, True, True]


def test_swapped_node_polarity_fails_the_known_answer():
    record = record_of(CODES)
    record["xdut.yp"], record["xdut.yn"] = record["xdut.yn"], record["xdut.yp"]
    assert errors_of(record, len(CODES) - 1) >= 4


def test_missing_column_fails(tmp_path):
    record = record_of(CODES)
    del record["xdut.clkd"]
    with pytest.raises(ReadoutError):
        errors_of(record, len(CODES) - 1)
    write_named(tmp_path / "codes.txt", record)
    with pytest.raises(ReadoutError):
        errors_of(read_named(tmp_path / "codes.txt"), len(CODES) - 1)
    del record["xdut.clkb"]
    with pytest.raises(ReadoutError):
        window(record, 0.0, 3, HALF)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ReadoutError):
        read_named(tmp_path / "absent.txt")
    (tmp_path / "codes.txt").write_text("time v(t1) v(t2)\n0 1 2\n3 4\n")
    with pytest.raises(ReadoutError):
        read_named(tmp_path / "codes.txt")
    (tmp_path / "codes.txt").write_text("0 1 2\n1 4 5\n2 3 3\n")
    with pytest.raises(ReadoutError):
        read_named(tmp_path / "codes.txt")


def test_short_run_fails():
    with pytest.raises(ReadoutError):
        window(record_of(CODES), 0.0, len(CODES) + 3, HALF)


def test_code_error_sign_and_scale():
    assert code_error_pct([3, 4] * 50, 0.0) == pytest.approx(0.0)
    assert code_error_pct([5] * 10, 0.5) == pytest.approx((3 / 7 - 0.5) * 100)
    assert code_error_pct([2] * 10, -0.5) == pytest.approx((-3 / 7 + 0.5) * 100)


def test_end_runs():
    assert end_run_max([0, 0, 0, 3, 7, 7]) == 3
    assert end_run_max([7, 7, 3, 0, 0, 0]) == 3
    assert end_run_max([7, 0, 7, 0]) == 1
    assert end_run_max([1, 6, 3]) == 0


def test_time_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert time_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_offset_terms_scale_and_sign():
    """Each term on its own, with g = 0.02 and d = 0.4 (loop gain 1.028 at DC)."""
    zero = dict(mean_v=0.0, mean_u=0.0, x1_change=0.0, mean_x2=0.0, mean_y=0.0, c1=0.5, g=0.02, d=0.4, cycles=10)
    assert offset_of(**{**zero, "mean_v": 0.01}).total == pytest.approx(0.01 * 1.02 / 1.028)
    assert offset_of(**{**zero, "mean_u": 0.01}).total == pytest.approx(-0.01 / 1.028)
    assert offset_of(**{**zero, "x1_change": 0.1}).total == pytest.approx(0.02 / 1.028)
    assert offset_of(**{**zero, "mean_x2": 0.5}).total == pytest.approx(0.01 / 1.028)
    assert offset_of(**{**zero, "mean_y": 0.5}).total == pytest.approx(-0.01 / 1.028)
    with pytest.raises(ReadoutError):
        offset_of(**{**zero, "cycles": 0})


def model_offset(loop, input_side, quantizer_side, cycles=100, settle=50):
    """The estimate from a model run with offsets at the first integrator and at the quantizer.

    An input-side offset enters the first integrator only, so it is played as an input whose
    feed-forward share b is taken back at the quantizer. The DAC switches tau after each sample,
    so the window's DAC charge is its codes' sum less tau times the change across the window."""
    v, y, states, _ = run(loop, cycles + settle + 1, dc=input_side,
                          offsets=[loop.b * input_side - quantizer_side] * 7)
    return window_estimate(loop, v, y - loop.b * input_side, states, settle, cycles, 0.0)


def window_estimate(loop, v, y, states, start, cycles, mean_u):
    """offset_of over the window of cycles from start of a model run."""
    span = slice(start, start + cycles)
    x1_change = (states[start + cycles, 1] - states[start, 1]
                 - loop.c[0] * loop.tau * (v[start + cycles - 1] - v[start - 1]))
    return offset_of(np.mean(v[span]), mean_u, x1_change, np.mean(states[span, 3]), np.mean(y[span]),
                     loop.c[0], loop.g, loop.d, cycles)


@pytest.fixture(scope="module")
def chosen_loop():
    table = coefficients.read("design/coefficients.toml")["loop"]
    return design.loop_of(table["c1"], table["c2"], table["g"], table["d"])


@pytest.mark.parametrize("input_side", [0.0008, 0.002, -0.004])
def test_input_side_offset_is_recovered(chosen_loop, input_side):
    """At zero input the loop idles in a two-level pattern whose mean can stay at zero; the
    resonator's share g mean(x2) gives the first integrator's offset back within 0.25 mV."""
    estimate = model_offset(chosen_loop, input_side, 0.0)
    assert estimate.input_side == pytest.approx(input_side, abs=2.5e-4)


@pytest.mark.parametrize("quantizer_side", [0.0286, -0.0286])
def test_quantizer_side_offset_reaches_the_output_through_ntf1(chosen_loop, quantizer_side):
    """0.1 LSB of quantizer offset (28.6 mV at the input scale) shows as NTF(1) of it, 0.56 mV."""
    estimate = model_offset(chosen_loop, 0.0, quantizer_side)
    ntf1 = chosen_loop.g / (1 + chosen_loop.g * (1 + chosen_loop.d))
    assert estimate.total == pytest.approx(ntf1 * quantizer_side, abs=1.5e-4)
    assert abs(estimate.input_side) < 5e-5


def test_node_is_read_at_the_scale_given():
    record = record_of(CODES)
    edges = window(record, 0.0, 4, HALF).edges[:-1]
    design_scale = node_at(record, edges)
    assert node_at(record, edges, 0.1) == pytest.approx(2 * design_scale)
    assert node_at(record, edges, 0.4) == pytest.approx(design_scale / 2)
    with pytest.raises(ReadoutError):
        node_at(record, edges, 0.0)


def test_node_is_read_ahead_of_the_edge():
    time = np.linspace(0.0, 100e-9, 1001)
    record = {"time": time, "xdut.yp": HALF + 1e6 * time, "xdut.yn": HALF - 1e6 * time}
    # the differential node rises 2 mV a ns, so 0.5 ns early reads 1 mV less, 5 thousandths of a unit at 0.2 V
    edges = np.array([20e-9, 70e-9])
    assert node_before(record, edges) == pytest.approx((2e6 * edges - 1e-3) / ALPHA)
    with pytest.raises(ReadoutError):
        node_before({"time": time}, edges)


def dc_figures(tmp_path, capsys, *options):
    from ctdsm import readout
    record = record_of(CODES)
    record["rst"] = np.where(record["time"] < 10e-9, VDD, 0.0)
    write_named(tmp_path / "codes.txt", record)
    assert readout.main(["dc", "--file", str(tmp_path / "codes.txt"), "--settle", "0", "--cycles", "10",
                         "--input", "0", *options]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_first_cycles_of_the_dc_window_have_their_own_code_error(tmp_path, capsys):
    figures = dc_figures(tmp_path, capsys, "--first", "4")
    assert float(figures["code_error_pct"]) == pytest.approx(100 * (2 * 3.6 - 7) / 7, abs=1e-3)
    assert float(figures["first_code_error_pct"]) == pytest.approx(100 * (2 * 4.0 - 7) / 7, abs=1e-3)


def test_first_cycles_beyond_the_window_fail(tmp_path, capsys):
    with pytest.raises(SystemExit):
        dc_figures(tmp_path, capsys, "--first", "11")


def test_settled_code_error_at_half_scale_is_the_long_run_mean(chosen_loop):
    """30-cycle windows at +0.5 read the 4500-cycle mean within 0.15 % of full scale, where their
    plain means sit a code (0.48 %) either side of it."""
    v, y, states, _ = run(chosen_loop, 5000, dc=0.5)
    long_run = np.mean(v[500:5000]) - 0.5
    for start in (600, 1200, 2000, 3100):
        assert window_estimate(chosen_loop, v, y, states, start, 30, 0.5).total == pytest.approx(long_run, abs=1.5e-3)


def test_a_dead_loop_reads_its_whole_code_error():
    """Codes held at 4 (1/7 of full scale) with the integrators still, at an input of +0.5."""
    dead = offset_of(mean_v=1 / 7, mean_u=0.5, x1_change=0.0, mean_x2=0.0, mean_y=1 / 7, c1=0.86, g=0.02, d=0.4,
                     cycles=30)
    assert dead.total == pytest.approx((1 / 7 - 0.5) / 1.028)
