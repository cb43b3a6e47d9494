"""The open-loop replay of the model's loop filter and its error figure."""

import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ctdsm import coefficients, model, readout, sizing, tone
from ctdsm.loop import Loop
from ctdsm.simulate import replay, run, state_of

ROOT = Path(__file__).resolve().parent.parent
TABLE = coefficients.read(ROOT / "design" / "coefficients.toml")
NOMINAL = model.nominal_of(TABLE)
CIRCUIT = model.Circuit(gbw_hz=(150e6, 100e6), pole_hz=(80e6, 60e6), dc_gain=(1000.0, 800.0), delay_ts=0.12)
LOOP = model.loop_of(NOMINAL, CIRCUIT)
FREQUENCY = 390.625e3 / 20e6
FIRST, CYCLES, POINTS = 20, 128, 32


def replay_bar_db():
    """The replay_error row's bar, as the sign-off reads it."""
    with (ROOT / "signoff" / "dsm.toml").open("rb") as stream:
        rows = [row for row in tomllib.load(stream)["spec"] if row["name"] == "replay_error"]
    assert len(rows) == 1
    return rows[0]["max"]


def model_record(loop=LOOP):
    """(codes from the cycle before the window, y, input points, state at each cycle) of the
    model's own closed-loop tone over the window."""
    _, y, x, ones = run(loop, FIRST + CYCLES, amplitude=0.5, frequency=FREQUENCY, phase=0.3)
    instants = np.arange(FIRST, FIRST + CYCLES)[:, None] + np.arange(POINTS + 1)[None, :] / POINTS
    u = 0.5 * np.sin(2 * np.pi * FREQUENCY * instants + 0.3)
    return ones[FIRST - 1:], y[FIRST:], u, x[FIRST:]


def replay_error(loop, segment=None):
    ones, y, u, states = model_record()
    replayed = tone.segmented_replay(loop, ones[1:], u, lambda n: states[n], ones[0], segment=segment)
    return tone.replay_error_db(replayed, y, u[:, 0])


def test_the_model_replays_its_own_record():
    assert replay_error(LOOP) < -50
    assert replay_error(LOOP, segment=CYCLES) < -50
    assert replay_error(LOOP, segment=5) < -50


def test_replay_catches_c1_at_0_8():
    assert replay_error(replace(LOOP, c=(0.8 * LOOP.c[0], LOOP.c[1]))) > replay_bar_db()


def test_replay_catches_d_at_0_7():
    assert replay_error(replace(LOOP, d=0.7 * LOOP.d)) > replay_bar_db()


def test_replay_catches_c1_at_0_9():
    assert replay_error(replace(LOOP, c=(0.9 * LOOP.c[0], LOOP.c[1]))) > replay_bar_db()


def test_replay_catches_d_at_0_9():
    assert replay_error(replace(LOOP, d=0.9 * LOOP.d)) > replay_bar_db()


def test_a_late_falling_step_takes_its_charge_from_the_first_integrator():
    # no resonator, no poles and y = x1: a falling code from 5 to 2 ones that steps 0.01 Ts late
    # holds the higher level 0.01 Ts longer, so x1 ends c1 x 0.01 x 6/7 lower
    loop = Loop("second_order", (0.8, 0.9), g=0.0, d=0.0, a=(1.0, 0.0), b=0.0, tau=0.1)
    late = replace(loop, tau_fall=0.11)
    u = np.zeros((3, 2))
    for ones, change in (([5, 2, 2], -0.8 * 0.01 * 6 / 7), ([2, 5, 5], 0.0)):
        on_time = replay(loop, ones, u, np.zeros(2), ones[0])
        lagging = replay(late, ones, u, np.zeros(2), ones[0])
        assert lagging[2] - on_time[2] == pytest.approx(change, abs=1e-12)
    # the closed loop takes the same step
    _, y_on, _, ones = run(loop, 64, amplitude=0.5, frequency=1 / 32)
    _, y_late, _, _ = run(late, 64, amplitude=0.5, frequency=1 / 32)
    first = int(np.argmax(np.diff(ones) < 0))
    assert np.allclose(y_late[:first + 2], y_on[:first + 2]) and not np.isclose(y_late[first + 2], y_on[first + 2])


def test_replay_catches_a_falling_code_stepping_as_a_rising_one():
    lagging = replace(LOOP, tau_fall=LOOP.tau + 0.15e-9 * 20e6)
    ones, y, u, states = model_record(lagging)
    replayed = tone.segmented_replay(LOOP, ones[1:], u, lambda n: states[n], ones[0])
    assert tone.replay_error_db(replayed, y, u[:, 0]) > replay_bar_db()


def test_segments_restart_from_their_own_state():
    ones, y, u, states = model_record()
    start_at = lambda n: states[n] + (np.array([0.05, 0.05, 0.0, 0.0]) if n == 16 else 0.0)
    replayed = tone.segmented_replay(LOOP, ones[1:], u, start_at, ones[0], segment=16)
    apart = np.abs(replayed - y) > 1e-3
    # only the second segment starts off, and it alone goes wrong
    assert not apart[:16].any() and apart[16:32].all() and not apart[32:].any()


def test_replay_catches_the_resonator_at_half_and_double():
    assert replay_error(replace(LOOP, g=0.5 * LOOP.g)) > replay_bar_db()
    assert replay_error(replace(LOOP, g=2.0 * LOOP.g)) > replay_bar_db()


@pytest.mark.xfail(strict=True, reason="c2 at 0.9 moves the replay by about -22 dB at any segment length")
def test_replay_catches_c2_at_0_9():
    assert replay_error(replace(LOOP, c=(LOOP.c[0], 0.9 * LOOP.c[1]))) > replay_bar_db()


def test_segmented_replay_refuses_an_empty_segment():
    ones, _, u, states = model_record()
    for segment in (0, -4, 2.5):
        with pytest.raises(ValueError):
            tone.segmented_replay(LOOP, ones[1:], u, lambda n: states[n], ones[0], segment=segment)


def test_replay_error_known_answer_in_both_orders():
    n = np.arange(64)
    u = 0.3 * np.sin(2 * np.pi * n / 16)
    transistors = u + 0.2 * np.sin(2 * np.pi * n / 8)
    shifted = transistors + 0.02
    # 0.02 against 0.2/sqrt(2), then against sqrt(0.02 + 0.0004)
    assert tone.replay_error_db(shifted, transistors, u) == pytest.approx(20 * np.log10(0.02 / np.sqrt(0.02)), abs=1e-9)
    assert tone.replay_error_db(transistors, shifted, u) == pytest.approx(20 * np.log10(0.02 / np.sqrt(0.0204)), abs=1e-9)


def test_replay_error_refuses_garbled_input():
    values = np.linspace(-0.5, 0.5, 16)
    with pytest.raises(ValueError):
        tone.replay_error_db(values[:-1], values, 0 * values)
    with pytest.raises(ValueError):
        tone.replay_error_db(np.where(values > 0.4, np.nan, values), values, 0 * values)
    with pytest.raises(ValueError):
        tone.replay_error_db(values, values, values)
    with pytest.raises(ValueError):
        tone.replay_error_db([], [], [])


def test_replay_refuses_garbled_codes_and_state():
    ones, _, u, states = model_record()
    start = states[0]
    with pytest.raises(ValueError):
        replay(LOOP, ones[2:], u, start, ones[0])
    with pytest.raises(ValueError):
        replay(LOOP, np.where(ones[1:] == ones[1], 8, ones[1:]), u, start, ones[0])
    with pytest.raises(ValueError):
        replay(LOOP, ones[1:], u, start[:2], ones[0])
    with pytest.raises(ValueError):
        replay(LOOP, ones[1:], np.where(u > 0.49, np.inf, u), start, ones[0])


def test_state_of_puts_the_ideal_integrator_ahead_of_its_pole():
    # w = x + tp x': 0.3 + 0.1 x 0.5 and -0.2 + 0.2 x (-0.25)
    loop = replace(LOOP, tp=(0.1, 0.2))
    assert state_of(loop, [0.3, -0.2], [0.5, -0.25]) == pytest.approx([0.35, 0.3, -0.25, -0.2])
    assert state_of(replace(LOOP, tp=0.0), [0.3, -0.2]) == pytest.approx([0.3, -0.2])
    with pytest.raises(ValueError):
        state_of(LOOP, [0.3])
    with pytest.raises(ValueError):
        state_of(LOOP, [0.3, -0.2])
    with pytest.raises(ValueError):
        state_of(LOOP, [0.3, -0.2], [0.5, np.nan])


def test_the_model_replays_itself_from_outputs_and_slopes():
    ones, y, u, states = model_record()
    start = states[0]
    poles = np.asarray(LOOP.tp)
    outputs, ideal = start[1::2], start[0::2]
    slopes = (ideal - outputs) / poles
    assert state_of(LOOP, outputs, slopes) == pytest.approx(start, abs=1e-12)
    error = tone.replay_error_db(replay(LOOP, ones[1:], u, state_of(LOOP, outputs, slopes), ones[0]), y, u[:, 0])
    assert error < -50
    # taking w equal to x instead leaves the replay well off
    level = tone.replay_error_db(replay(LOOP, ones[1:], u, np.repeat(outputs, 2), ones[0]), y, u[:, 0])
    assert level > -40


def test_integrator_slopes_of_known_ramps():
    sizes = sizing.size(TABLE)
    time = np.linspace(0.0, 100e-9, 2001)
    x1, x2 = 0.1 + 2e6 * time, 0.4 - 5e6 * time
    record = {"time": time, "xdut.x1p": 0.9 + 0.5 * sizes.output_scale[0] * x1,
              "xdut.x1n": 0.9 - 0.5 * sizes.output_scale[0] * x1,
              "xdut.x2p": 0.9 + 0.5 * sizes.output_scale[1] * x2,
              "xdut.x2n": 0.9 - 0.5 * sizes.output_scale[1] * x2}
    # 2e6 and -5e6 a second over 50 ns
    assert tone.integrator_slopes(record, 40e-9, sizes, 50e-9) == pytest.approx([0.1, -0.25], rel=1e-9)
    with pytest.raises(readout.ReadoutError):
        tone.integrator_slopes(record, 100e-9, sizes, 50e-9)
    with pytest.raises(readout.ReadoutError, match="did not save"):
        tone.integrator_slopes({key: value for key, value in record.items() if key != "xdut.x2n"}, 40e-9, sizes, 50e-9)


def test_replay_window_needs_the_saved_states():
    time = np.linspace(0.0, 1e-6, 2001)
    record = {"time": time, "rst": np.where(time < 0.1e-6, 1.8, 0.0),
              "xdut.clkb": 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * time / 50e-9) + 1e-12)}
    record |= {name: np.zeros_like(time) for name in readout.BITS}
    with pytest.raises(readout.ReadoutError, match="did not save inp"):
        tone.replay_window(record, 2, 4, 0.9, LOOP, CIRCUIT, sizing.size(TABLE))


def test_model_window_starts_at_the_first_clock_edge():
    clock = 1.75e-6 + 0.2e-9 + 50e-9 * np.arange(30)
    with pytest.raises(readout.ReadoutError):
        tone.model_window(NOMINAL, CIRCUIT, clock, clock[0] - 1e-9, clock[8], 16, 50e-9)
    y = tone.model_window(NOMINAL, CIRCUIT, clock, clock[5] + 25e-9, clock[11], 16, 50e-9)
    assert y.shape == (16,) and np.all(np.isfinite(y))
