"""Known answers of the offset, threshold and ladder headroom benches, from test copies of their decks."""

import pytest
from benchsim import ROOT, simulate


def copied(deck):
    return (ROOT / "benches" / deck).read_text().replace("../spice/", f"{ROOT}/spice/")


def edited(deck, old, new):
    text = copied(deck)
    assert text.count(old) == 1, f"{old!r} is not in {deck} exactly once"
    return text.replace(old, new)


def test_comparator_offset_follows_a_known_input_shift(tmp_path):
    """5 mV taken off INP raises the threshold by 5 mV, 5 mV taken off INN lowers it, 100 mV is out of range."""
    def shifted(side, shift):
        return edited("cmp_offset.sp", f"r{side} {side}_src {side} 4k",
                      f"r{side} {side}_src {side}_shifted 4k\nvshift {side}_shifted {side} {shift}")
    figures = simulate(tmp_path, {
        "offset_inp_low": shifted("inp", "5m"),
        "offset_inn_low": shifted("inn", "5m"),
        "offset_far": shifted("inp", "100m"),
    })

    # the plain deck reads 0.02 mV at tt
    raised, lowered = figures["offset_inp_low"]["offset_mv"], figures["offset_inn_low"]["offset_mv"]
    assert raised == pytest.approx(5.0, abs=0.2)
    assert lowered == pytest.approx(-5.0, abs=0.2)
    assert raised - lowered == pytest.approx(10.0, abs=0.1)
    assert "offset_mv" not in figures["offset_far"]


def test_ladder_figures_follow_known_shifts(tmp_path):
    """1 uA into the top of the string moves its midpoint by half the upper half's 6 kOhm (three steps of 2 kOhm);
    a source between iref and the ladder takes a known voltage off one cascode, and the printed margin follows
    whichever side is smaller."""
    ladder = "xladder vdd 0 vcm iladp oladn r0 rp1 rp2 rp3 rn1 rn2 rn3 ladder"
    figures = simulate(tmp_path, {
        "headroom_plain": copied("headroom.sp"),
        "headroom_into_top": edited("headroom.sp", ladder, ladder + "\nitest 0 rp3 1u"),
        "headroom_out_of_bottom": edited("headroom.sp", ladder, ladder + "\nitest rn3 0 1u"),
        "headroom_top_low": edited("headroom.sp", ladder, ladder.replace(" iladp ", " ilp ") + "\nvtest ilp iladp 0.4"),
        "headroom_bottom_high": edited("headroom.sp", ladder, ladder.replace(" oladn ", " iln ") + "\nvtest oladn iln 0.4"),
    })
    plain = figures["headroom_plain"]
    shift_mv = 1e-6 * 3 * 2000 / 2 * 1e3
    assert figures["headroom_into_top"]["ladder_centre_mv"] - plain["ladder_centre_mv"] == pytest.approx(shift_mv, abs=0.2)
    assert figures["headroom_out_of_bottom"]["ladder_centre_mv"] - plain["ladder_centre_mv"] == pytest.approx(-shift_mv, abs=0.2)

    top_low = figures["headroom_top_low"]
    assert top_low["ladder_top_margin_mv"] == pytest.approx(plain["ladder_top_margin_mv"] - 400, abs=30)
    assert top_low["ladder_cascode_margin_mv"] == top_low["ladder_top_margin_mv"]
    assert top_low["ladder_cascode_margin_mv"] < top_low["ladder_bottom_margin_mv"]

    bottom_high = figures["headroom_bottom_high"]
    assert bottom_high["ladder_bottom_margin_mv"] == pytest.approx(plain["ladder_bottom_margin_mv"] - 400, abs=30)
    assert bottom_high["ladder_cascode_margin_mv"] == bottom_high["ladder_bottom_margin_mv"]
    assert bottom_high["ladder_cascode_margin_mv"] < bottom_high["ladder_top_margin_mv"]


def test_op_amp_offset_follows_a_known_input_shift(tmp_path):
    """A source between the measured node and an op-amp input shows in full; with no bias the bench prints nothing."""
    ota = "xota vdd 0 inp inn outp outn cmref ib1 ota"
    figures = simulate(tmp_path, {
        "ota_plain": copied("ota_offset.sp"),
        "ota_inp_low": edited("ota_offset.sp", ota, ota.replace(" inp ", " inp_pin ") + "\nvtest inp inp_pin 5m"),
        "ota_inn_low": edited("ota_offset.sp", ota, ota.replace(" inn ", " inn_pin ") + "\nvtest inn inn_pin 5m"),
        "ota_unbiased": edited("ota_offset.sp", ota, ota.replace(" ib1 ", " ib_open ")),
    })
    plain = figures["ota_plain"]["offset_mv"]
    assert abs(plain) < 0.1
    assert figures["ota_inp_low"]["offset_mv"] - plain == pytest.approx(5.0, abs=0.1)
    assert figures["ota_inn_low"]["offset_mv"] - plain == pytest.approx(-5.0, abs=0.1)
    assert "offset_mv" not in figures["ota_unbiased"]


def quantizer_with_tap_shifts(top, bottom):
    """The threshold error deck with the quantizer inline and a source in series with comparator 7's REFP (top)
    and comparator 1's REFP (bottom), which move those two thresholds by the same amounts."""
    quantizer = (ROOT / "spice" / "quantizer.spice").read_text()
    for comparator, tap, shift in ((7, "RP3", top), (1, "RN3", bottom)):
        line = next(line for line in quantizer.splitlines() if line.startswith(f"xcmp{comparator} "))
        fields = line.split()
        assert fields[6] == tap, f"comparator {comparator} has {fields[6]} on REFP"
        fields[6] = f"{tap}_shifted"
        quantizer = quantizer.replace(line, " ".join(fields) + f"\nvshift{comparator} {tap}_shifted {tap} {shift}")
    return edited("threshold_error.sp", f".include {ROOT}/spice/quantizer.spice", quantizer)


def test_threshold_error_picks_the_worst_signed_threshold(tmp_path):
    """Shifted taps move comparators 7 and 1; the worst error is the larger shift with its sign, whichever
    comparator holds it, and a quantizer with no clock prints no figure."""
    figures = simulate(tmp_path, {
        "error_bottom_worst": quantizer_with_tap_shifts("8m", "-10m"),
        "error_top_worst": quantizer_with_tap_shifts("10m", "-8m"),
        "error_no_clock": edited("threshold_error.sp", "xq vdd 0 clkb ", "xq vdd 0 0 "),
    })

    # the plain deck reads within 2 mV at tt
    bottom, top = figures["error_bottom_worst"], figures["error_top_worst"]
    assert bottom["threshold_1_mv"] == pytest.approx(-400 / 7 * 3 - 10, abs=2)
    assert bottom["threshold_7_mv"] == pytest.approx(400 / 7 * 3 + 8, abs=2)
    assert bottom["threshold_error_mv"] == pytest.approx(-10, abs=2)
    assert top["threshold_error_mv"] == pytest.approx(10, abs=2)
    assert "threshold_error_mv" not in figures["error_no_clock"]


def test_thresholds_follow_a_known_input_shift(tmp_path):
    """5 mV in series with the quantizer's YP raises all seven thresholds by 5 mV, in series with YN
    lowers them, and a quantizer with no clock prints no threshold."""
    def shifted(side):
        return edited("thresholds.sp", f"rnode{side} y{side}_drive y{side} 2.43k",
                      f"rnode{side} y{side}_drive y{side}_shifted 2.43k\nvshift y{side}_shifted y{side} 5m")
    figures = simulate(tmp_path, {
        "thresholds_yp_low": shifted("p"),
        "thresholds_yn_low": shifted("n"),
        "thresholds_no_clock": edited("thresholds.sp", "xq vdd 0 clkb ", "xq vdd 0 0 "),
    })

    raised, lowered = figures["thresholds_yp_low"], figures["thresholds_yn_low"]
    for k in range(1, 8):
        name = f"threshold_{k}_mv"
        assert raised[name] == pytest.approx(400 / 7 * (k - 4) + 5, abs=2)
        assert lowered[name] == pytest.approx(400 / 7 * (k - 4) - 5, abs=2)
        assert raised[name] - lowered[name] == pytest.approx(10.0, abs=0.1)
    assert not [name for name in figures["thresholds_no_clock"] if name.startswith("threshold")]
