"""Running a post script of meas/ as the sign-off tool does, for the tests."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, *args, env_dir=None, timeout=120):
    """(exit code, {figure: value}, stderr) of `python3 meas/SCRIPT ARGS`.

    SIGNOFF_DIR is taken out of the environment, or set to env_dir. Every stdout line must be
    a figure line `name = number`.
    """
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "meas", script), *map(str, args)],
                       capture_output=True, text=True, env=env, cwd=ROOT, timeout=timeout)
    figs = {}
    for line in r.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        figs[name] = float(value)
    return r.returncode, figs, r.stderr
