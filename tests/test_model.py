"""Known answers of the error model, its spectrum reading and its block-deck reader."""

import math

import numpy as np
import pytest

from ctdsm import blocks, coefficients, design, model
from ctdsm.figures import figures
from ctdsm.simulate import LEVELS

TABLE = coefficients.read("design/coefficients.toml")
NOMINAL = model.nominal_of(TABLE)


def test_ideal_circuit_gives_the_designed_loop():
    loop = model.loop_of(NOMINAL, model.Circuit())
    assert loop.c == pytest.approx((TABLE["loop"]["c1"], TABLE["loop"]["c2"]))
    assert loop.g == pytest.approx(TABLE["loop"]["g"]) and loop.tau == design.NOMINAL_DELAY
    assert loop.tp == (0.0, 0.0) and loop.leak == (0.0, 0.0)


def test_gain_loss_against_its_closed_form():
    # 2 pi x 100 MHz x 33 ns = 20.73, so the gain is 1/(1 + 1/20.73)
    assert model.gain_loss(100e6, 33e-9) == pytest.approx(1.0 / (1.0 + 1.0 / 20.7345), rel=1e-5)
    circuit = model.Circuit(gbw_hz=(100e6, 50e6), pole_hz=(60e6, 30e6), rc_ratio=(1.2, 0.9))
    loop = model.loop_of(NOMINAL, circuit)
    for k, (c0, rc0) in enumerate(zip(NOMINAL.c, NOMINAL.rc_s)):
        rc = rc0 * circuit.rc_ratio[k]
        assert loop.c[k] == pytest.approx(c0 / circuit.rc_ratio[k] / (1 + 1 / (2 * math.pi * circuit.gbw_hz[k] * rc)))
        assert loop.tp[k] == pytest.approx(1 / (2 * math.pi * circuit.pole_hz[k]) / NOMINAL.ts)


def test_dc_gain_leak():
    circuit = model.Circuit(dc_gain=(1000.0, 500.0))
    loop = model.loop_of(NOMINAL, circuit)
    assert loop.leak[0] == pytest.approx(NOMINAL.ts / (1000.0 * NOMINAL.rc_s[0]))
    assert loop.leak[1] == pytest.approx(NOMINAL.ts / (500.0 * NOMINAL.rc_s[1]))


def test_sndr_of_a_known_tone_in_known_noise():
    cycles, tone_bin = 8192, 83
    n = np.arange(cycles)
    noise = np.random.default_rng(5).normal(0.0, 0.01, cycles)
    v = 0.5 * np.sin(2 * np.pi * tone_bin * n / cycles) + noise
    # white noise of 1e-4 leaves a sixteenth of itself in band
    expected = 10 * np.log10(0.5 ** 2 / 2 / (1e-4 / 16))
    # 256 bins of noise scatter their sum by about 6 %, a quarter of a dB
    assert model.sndr_db(v, tone_bin) == pytest.approx(expected, abs=0.5)
    assert model.sndr_db(0.25 * np.sin(2 * np.pi * tone_bin * n / cycles) + noise, tone_bin) \
        == pytest.approx(expected - 6.02, abs=0.5)


def test_sndr_refuses_a_tone_out_of_band():
    with pytest.raises(ValueError):
        model.sndr_db(np.ones(8192), 300)
    with pytest.raises(ValueError):
        model.sndr_db(np.ones(16), 3)


def test_ideal_time_domain_sndr_matches_the_estimate():
    loop = model.loop_of(NOMINAL, model.Circuit())
    amplitude = 0.5
    estimate = 10 * np.log10(amplitude ** 2 / 2 / figures(loop, design.OSR, design.BITS).in_band_noise)
    assert model.tone_sndr(loop, model.Circuit(), amplitude) == pytest.approx(estimate, abs=1.0)


def bent_units(epsilon):
    """Unit weights whose DAC levels are L + epsilon L^2 (less a constant) for L = (2k - 7)/7."""
    levels = (2.0 * np.arange(LEVELS + 1) - LEVELS) / LEVELS
    bent = levels + epsilon * levels ** 2
    return tuple(LEVELS / 2.0 * np.diff(bent))


def test_quadratic_dac_gives_its_second_harmonic():
    """The loop makes the DAC's output follow u, so v = u - epsilon u^2 and the second
    harmonic of a tone of amplitude A stands epsilon A / 2 below it."""
    epsilon, amplitude, cycles, tone_bin = 0.01, 0.5, 8192, 83
    circuit = model.Circuit(dac_units=bent_units(epsilon))
    loop = model.loop_of(NOMINAL, circuit)
    from ctdsm.simulate import run
    v, _, _, _ = run(loop, 512 + cycles, amplitude=amplitude, frequency=tone_bin / cycles,
                     weights=circuit.dac_units)
    spectrum = np.abs(np.fft.rfft(v[512:] * np.hanning(cycles + 1)[:-1])) ** 2
    tone = spectrum[tone_bin - 1:tone_bin + 2].sum()
    second = spectrum[2 * tone_bin - 1:2 * tone_bin + 2].sum()
    measured = 10 * np.log10(second / tone)
    assert measured == pytest.approx(20 * np.log10(epsilon * amplitude / 2), abs=1.0)


def test_thermal_noise_in_band_rms():
    circuit = model.Circuit(noise_fs=50e-6)
    noise = model.thermal_noise(circuit, 65536)
    spectrum = np.abs(np.fft.rfft(noise)) ** 2 / len(noise) ** 2 * 2
    in_band = spectrum[1:len(noise) // (2 * design.OSR) + 1].sum()
    assert math.sqrt(in_band) == pytest.approx(50e-6, rel=0.05)


def test_worst_point_is_the_smaller_in_either_order():
    first, second = {"a": (61.0, -2.0), "b": (58.5, -3.0)}, {"b": (58.5, -3.0), "a": (61.0, -2.0)}
    assert model.worst(first) == ("b", (58.5, -3.0))
    assert model.worst(second) == ("b", (58.5, -3.0))
    with pytest.raises(ValueError):
        model.worst({})


def test_box_corners_move_each_axis():
    circuit = model.Circuit(gbw_hz=(100e6, 80e6), pole_hz=(50e6, 40e6), rc_ratio=(1.3, 1.3), delay_ts=0.14)
    corners = model.box_corners(circuit)
    assert len(corners) == 8
    low = corners["rc- eld- pole-"]
    assert low.rc_ratio == pytest.approx((0.8, 0.8))
    assert low.delay_ts == pytest.approx(design.NOMINAL_DELAY * 0.5)
    assert low.gbw_hz == pytest.approx((80e6, 64e6)) and low.pole_hz == pytest.approx((40e6, 32e6))


def test_box_keeps_the_measured_lag_of_a_falling_code():
    circuit = model.Circuit(gbw_hz=(100e6, 80e6), pole_hz=(50e6, 40e6), delay_ts=0.08, fall_delay_ts=0.0837)
    corners = model.box_corners(circuit)
    for name in ("rc- eld- pole-", "rc+ eld+ pole+"):
        assert corners[name].fall_delay_ts - corners[name].delay_ts == pytest.approx(0.0037)
    assert corners["rc+ eld+ pole+"].delay_ts == pytest.approx(design.NOMINAL_DELAY * 1.5)
    assert model.loop_of(NOMINAL, circuit).tau_fall == pytest.approx(0.0837)
    assert model.loop_of(NOMINAL, model.Circuit(delay_ts=0.08)).tau_fall == pytest.approx(0.08)


def test_reader_needs_the_delay_of_both_code_directions():
    found = figures_of_a_typical_run()
    found["eld"] = {"eld_ns": 4.0}
    with pytest.raises(blocks.BlockError, match="eld_next_ns"):
        blocks.circuit_of(found, TABLE)


def test_s_figure_at_the_design_pole_reproduces_the_search():
    # without the gain loss the 60 MHz design pole gives the coefficient file's S
    circuit = model.Circuit(gbw_hz=(math.inf, math.inf), pole_hz=(60e6, 60e6))
    s, _ = model.s_figure(NOMINAL, circuit, design.NOMINAL_DELAY)
    assert s == pytest.approx(TABLE["figures"]["s_figure"], abs=0.01)


def test_gain_loss_lowers_the_s_figure_at_the_design_pole():
    with_loss = model.Circuit(gbw_hz=(60e6, 60e6), pole_hz=(60e6, 60e6))
    assert model.s_figure(NOMINAL, with_loss, design.NOMINAL_DELAY)[0] < TABLE["figures"]["s_figure"] - 0.1


# the block-deck reader

def test_deck_figures_are_read_and_errors_fail():
    assert blocks.parse("gbw_mhz = 86.6\nnoise\npm_deg = -1.5e+01\n") == {"gbw_mhz": 86.6, "pm_deg": -15.0}
    with pytest.raises(blocks.BlockError):
        blocks.parse("Error: no such vector unit_ua\n")
    with pytest.raises(blocks.BlockError):
        blocks.parse("x = 1\nsimulation(s) aborted\n")


def test_missing_or_garbled_figures_fail():
    with pytest.raises(blocks.BlockError):
        blocks.require({"eld_ns": 4.1}, "eld", "eld_ns", "delay")
    with pytest.raises(blocks.BlockError):
        blocks.require({"eld_ns": float("nan")}, "eld", "eld_ns")
    with pytest.raises(blocks.BlockError):
        blocks.circuit_of({"rc": {"r1_kohm": 20.0}}, TABLE)


def test_deck_text_sets_parameters_and_refuses_unknown_ones(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ../spice/x.spice\n.param t_clock=1u t_edge={t_clock + 0.49u}\n.end\n")
    text = blocks.deck_text(deck, "/h.spice", "/n.spice", {"t_clock": "50n", "t_edge": "0.24u"})
    assert ".param t_clock=50n t_edge=0.24u" in text
    assert f".include {(tmp_path / '../spice/x.spice').resolve()}" in text
    assert text.splitlines()[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    with pytest.raises(blocks.BlockError):
        blocks.deck_text(deck, "/h.spice", "/n.spice", {"t_missing": "1"})


def test_the_model_needs_signoff_settings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.setting("SIGNOFF_HEADER")


def figures_of_a_typical_run():
    """Deck figures shaped like a typical corner's, for the reader's known answers."""
    return {
        "rc": {"r1_kohm": 20.0, "c1_pf": 1.6566, "rg_kohm": 1972.1, "r2_kohm": 80.0, "c2_pf": 0.5544},
        "int1_loop": {"opamp_gbw_mhz": 200.0, "gbw_mhz": 105.0, "dc_gain_db": 60.0, "output_range_v": 1.27},
        "int2_loop": {"opamp_gbw_mhz": 140.0, "gbw_mhz": 64.0, "dc_gain_db": 59.0, "output_range_v": 1.18},
        "eld": {"eld_ns": 4.0, "eld_next_ns": 4.2},
        "dac_units": {f"unit_{k}_ua": 0.5 / (3.5 * 20e3) * 1e6 * (1 + 0.001 * k) for k in range(1, 8)},
        "thresholds": {f"threshold_{k}_mv": (k - 4) * 57.142857 + (2.0 if k == 7 else 0.0) for k in range(1, 8)},
        "noise": {"noise_uv": 45.0},
        "summing_node": summing_node_figures(),
    }


def summing_node_figures(scale=1.0, eld=(1.0,) * 7):
    """The designed summer's figures with every path times scale and each ELD unit times eld[k]."""
    sizes = model.sizing.size(TABLE)
    loop = TABLE["loop"]
    figures = {"gain_input": scale * 0.2 * loop["b"], "gain_int1": scale * 0.2 * loop["a1"] / sizes.output_scale[0],
               "gain_int2": scale * 0.2 * loop["a2"] / sizes.output_scale[1]}
    figures |= {f"eld_step_{k + 1}_mv": -scale * 1e3 * 0.2 * loop["d"] * 2 / 7 * eld[k] for k in range(7)}
    return figures


def test_reader_turns_figures_into_the_circuit():
    circuit = blocks.circuit_of(figures_of_a_typical_run(), TABLE)
    assert circuit.delay_ts == pytest.approx(4.0 / 50.0) and circuit.fall_delay_ts == pytest.approx(4.2 / 50.0)
    assert circuit.gbw_hz == pytest.approx((200e6, 140e6)) and circuit.pole_hz == pytest.approx((105e6, 64e6))
    assert circuit.dc_gain[0] == pytest.approx(1000.0, rel=1e-6)
    assert circuit.dac_units[0] == pytest.approx(1.001) and circuit.dac_units[6] == pytest.approx(1.007)
    # 2 mV at the node is 10 mV of y at 0.2 V a unit
    assert circuit.thresholds[6] == pytest.approx(0.01, abs=1e-6) and circuit.thresholds[0] == pytest.approx(0, abs=1e-6)
    assert circuit.noise_fs == pytest.approx(45e-6)
    assert circuit.rc_ratio[0] == pytest.approx(1.0, abs=2e-3)
    assert circuit.output_range_v == pytest.approx((1.27, 1.18))


def test_designed_summer_gives_the_design_coefficients():
    circuit = blocks.circuit_of(figures_of_a_typical_run(), TABLE)
    assert circuit.node_scale_v == pytest.approx(0.2)
    assert circuit.a == pytest.approx((1.0, 1.0)) and circuit.b == pytest.approx(TABLE["loop"]["b"])
    assert circuit.d == pytest.approx(TABLE["loop"]["d"]) and circuit.eld_units == pytest.approx((1.0,) * 7)
    loop = model.loop_of(NOMINAL, circuit)
    assert loop.a == pytest.approx((1.0, 1.0)) and loop.b == pytest.approx(TABLE["loop"]["b"])


def test_a_common_node_error_goes_to_the_scale_and_the_thresholds():
    found = figures_of_a_typical_run() | {"summing_node": summing_node_figures(scale=0.86)}
    circuit = blocks.circuit_of(found, TABLE)
    assert circuit.node_scale_v == pytest.approx(0.172)
    assert circuit.a == pytest.approx((1.0, 1.0)) and circuit.d == pytest.approx(TABLE["loop"]["d"])
    # the ladder stays where it is, so a unit of y at 0.172 V puts the top threshold at 6/7/0.86
    assert circuit.thresholds[0] == pytest.approx(-6 / 7 / 0.86 + 6 / 7, abs=1e-4)
    assert circuit.thresholds[6] == pytest.approx(6 / 7 / 0.86 - 6 / 7 + 0.002 / 0.172, abs=1e-4)


def test_one_path_off_shows_in_its_own_coefficient():
    figures = summing_node_figures()
    figures["gain_int1"] *= 1.2
    node = blocks.summing_node(figures, TABLE, model.sizing.size(TABLE))
    # the mean of four paths rises by 5 %
    assert node["node_scale_v"] == pytest.approx(0.21)
    assert node["a"] == pytest.approx((1.2 / 1.05, 1 / 1.05)) and node["b"] == pytest.approx(TABLE["loop"]["b"] / 1.05)


def test_eld_units_in_either_order():
    sizes = model.sizing.size(TABLE)
    first = blocks.summing_node(summing_node_figures(eld=(1.07,) + (1.0,) * 6), TABLE, sizes)
    last = blocks.summing_node(summing_node_figures(eld=(1.0,) * 6 + (1.07,)), TABLE, sizes)
    assert first["eld_units"][0] == pytest.approx(1.07 / 1.01) and first["eld_units"][6] == pytest.approx(1 / 1.01)
    assert last["eld_units"] == pytest.approx(first["eld_units"][::-1])
    assert first["d"] == pytest.approx(last["d"])


def test_summing_node_refuses_a_wrong_sign_or_a_missing_figure():
    sizes = model.sizing.size(TABLE)
    flipped = summing_node_figures() | {"eld_step_3_mv": 23.1}
    with pytest.raises(blocks.BlockError):
        blocks.summing_node(flipped, TABLE, sizes)
    with pytest.raises(blocks.BlockError):
        blocks.summing_node(summing_node_figures(scale=-1.0), TABLE, sizes)
    missing = summing_node_figures()
    del missing["gain_int2"]
    with pytest.raises(blocks.BlockError):
        blocks.summing_node(missing, TABLE, sizes)


def test_eld_units_reach_the_direct_path():
    """The first cycle after a code of 7 sees -d times the ELD level, so a heavy first unit moves y."""
    loop = model.loop_of(NOMINAL, model.Circuit())
    units = (1.7,) + (0.9,) * 6
    from ctdsm.simulate import run
    _, even, _, ones = run(loop, 2, dc=0.9)
    _, heavy, _, _ = run(loop, 2, dc=0.9, eld_weights=units)
    assert ones[0] == 7
    assert heavy[1] - even[1] == pytest.approx(-loop.d * (sum(units) / 7 - 1.0))


def test_blocks_does_not_import_the_model():
    import ast
    import inspect
    tree = ast.parse(inspect.getsource(blocks))
    imported = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    assert "model" not in imported


def test_swing_at_msa_follows_the_output_scale():
    """The designed output scales put an integrator's peak near 0.5 V; doubling a scale doubles its swing."""
    circuit = model.Circuit(pole_hz=(120e6, 120e6))
    msa, swings = model.swing_at_msa(NOMINAL, circuit, cycles=2048, settle=128, tone_bin=21)
    assert msa == pytest.approx(figures(model.loop_of(NOMINAL, circuit), design.OSR, design.BITS).msa)
    assert 0.3 < swings[0] < 0.6 and 0.3 < swings[1] < 0.6
    doubled = model.replace(NOMINAL, output_scale=(2 * NOMINAL.output_scale[0], NOMINAL.output_scale[1]))
    _, scaled = model.swing_at_msa(doubled, circuit, cycles=2048, settle=128, tone_bin=21)
    assert scaled[0] == pytest.approx(2 * swings[0]) and scaled[1] == pytest.approx(swings[1])


def test_swing_of_an_unstable_loop_is_unbounded():
    circuit = model.Circuit(rc_ratio=(0.2, 0.2))
    msa, swings = model.swing_at_msa(NOMINAL, circuit, cycles=256, settle=16, tone_bin=5)
    assert msa < 0 and swings == (math.inf, math.inf)


def test_output_range_is_required_of_the_loop_decks():
    found = figures_of_a_typical_run()
    del found["int2_loop"]["output_range_v"]
    with pytest.raises(blocks.BlockError):
        blocks.circuit_of(found, TABLE)
