"""Runs test copies of benches through signoff sim and reads back what they printed."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def simulate(tmp_path, decks):
    """Runs each test deck once at tt, BENCHSIM_JOBS (default 8) at a time, and returns the figures
    that its log printed.

    signoff exits non-zero when a run fails, which some cases must, so the logs are read instead."""
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True)
    config = ['include = ["signoff/dsm.toml"]']
    for name, text in decks.items():
        (tmp_path / f"{name}.sp").write_text(text)
        config += ["", "[[bench]]", f'name = "{name}"', f'deck = "{tmp_path / name}.sp"']
    (tmp_path / "test.toml").write_text("\n".join(config) + "\n")
    out = tmp_path / "out"
    subprocess.run(["signoff", "sim", str(tmp_path / "test.toml"), *decks, "--corner", "tt", "-j", str(min(len(decks), int(os.environ.get("BENCHSIM_JOBS", 8)))), "--out", str(out)],
                   cwd=ROOT, capture_output=True)
    figures = {}
    for name in decks:
        log = (out / "spec" / name / "tt" / "run.log").read_text()
        figures[name] = dict((key, float(value)) for key, value in re.findall(r"^(\w+) = (\S+)$", log, re.M))
    return figures
