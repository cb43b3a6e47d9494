"""Runs outside CI that go through signoff sim on a configuration written into build/."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def toml_value(value):
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"')
        return f'"{escaped}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def write_configuration(path, include, tables):
    """A configuration that includes the project's files and adds tables, each (name, {key: value})."""
    lines = [f"include = {toml_value(include)}", ""]
    for name, entries in tables:
        lines.append(f"[[{name}]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def simulate(configuration, benches, corners, out, at=None, jobs=1):
    """signoff sim of benches at corners into out; returns (exit status, CPU seconds of the run and its children)."""
    command = ["signoff", "sim", str(configuration), *benches, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out)]
    if at:
        command += ["--at", at]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime
