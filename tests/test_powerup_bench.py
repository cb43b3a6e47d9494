"""Known answers of the power-up bench: its measurement on drawn waveforms, and its readings on the circuit."""

import pytest
from benchsim import ROOT, simulate

BENCH = (ROOT / "benches" / "powerup.sp").read_text()
CONTROL = BENCH[BENCH.index(".control"):BENCH.index(".endc") + len(".endc")]

# supply at 90 % at 0.18 us, RST released at 2 us; the plain copy settles at 3.904 us and ends
# 0.5 % above the other, the return current at 1.245 us and the ELD current at 0.792 us
WAVES = {
    "vdd": "0 0 200n 1.8",
    "vdd_plain": "0 0 200n 1.8",
    "rst": "0 0 200n 1.8 2u 1.8 2.001u 0",
    "idiff_plain": "0 0 3u 45 4u 50.25 10u 50.25",
    "iret_meter": "0 0 1u 14 1.5u 14.28 10u 14.28",
    "ield": "0 0 0.8u 33 10u 33",
    "x1": "0 0.02 10u 0.02",
}

# 2 % over at 1 us, back inside 1 % at 1.333 us
SETTLES = "0 0 0.5u 40 1u 51 1.4u 50.4 2u 50 10u 50"


def deck(**changes):
    waves = dict(WAVES, idiff=SETTLES)
    waves.update(changes)
    sources = [f"v{node} {node} 0 pwl({points})" for node, points in waves.items()]
    return "\n".join(["powerup measurement on drawn waveforms", *sources, CONTROL, ".end", ""])


def test_measurement_reads_known_waveforms(tmp_path):
    """The last 1 % excursion sets the figure, early or late, and a swapped sign, no current or no release
    leave ready_us unprinted."""
    figures = simulate(tmp_path, {
        "powerup_known": deck(),
        "powerup_late": deck(idiff="0 0 0.5u 40 1u 50 3u 51 3.5u 50 10u 50"),
        "powerup_swapped": deck(idiff=" ".join(p if i % 2 == 0 else f"-{p}" for i, p in enumerate(SETTLES.split()))),
        "powerup_no_current": deck(idiff="0 0 10u 0"),
        "powerup_no_release": deck(rst="0 0 200n 1.8 10u 1.8"),
    })
    known = figures["powerup_known"]
    assert known["supply_90_us"] == pytest.approx(0.18, abs=0.002)
    assert known["final_ua"] == pytest.approx(50.0, abs=0.01)
    assert known["settled_us"] == pytest.approx(1.3333, abs=0.005)
    assert known["ready_us"] == pytest.approx(1.1533, abs=0.005)
    assert known["release_us"] == pytest.approx(2.0005, abs=0.002)
    assert known["return_ready_us"] == pytest.approx(1.065, abs=0.005)
    assert known["eld_ready_us"] == pytest.approx(0.612, abs=0.005)
    assert known["plain_ready_us"] == pytest.approx(3.7243, abs=0.005)
    assert known["residue_pct"] == pytest.approx(-0.4975, abs=0.001)
    assert known["x1_mv"] == pytest.approx(20.0, abs=0.01)

    assert figures["powerup_late"]["ready_us"] == pytest.approx(3.25 - 0.18, abs=0.005)

    assert "ready_us" not in figures["powerup_swapped"]
    assert "final_ua" not in figures["powerup_swapped"]
    assert "ready_us" not in figures["powerup_no_current"]
    assert "ready_us" not in figures["powerup_no_release"]


def test_readings_scale_with_the_unit_current(tmp_path):
    """On the circuit at tt, the main DAC at full scale carries 7 I_u, its N side the 2 I_u of the return
    sources and the ELD DAC 7 units of 2/3 I_u less the same returned; the fast charge leaves the final
    current where the plain copy has it and saves it most of its start-up."""
    text = BENCH.replace("../spice/", f"{ROOT}/spice/")
    figures = simulate(tmp_path, {"powerup_circuit": text})["powerup_circuit"]
    unit = 0.5 / 70e3 * 1e6
    assert figures["final_ua"] == pytest.approx(7 * unit, rel=0.03)
    assert figures["return_final_ua"] == pytest.approx(2 * unit, rel=0.03)
    assert figures["eld_final_ua"] == pytest.approx(7 * 2 / 3 * unit, rel=0.05)
    assert abs(figures["residue_pct"]) < 0.05
    assert figures["ready_us"] < 2
    assert figures["plain_ready_us"] > 4
