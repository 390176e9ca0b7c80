import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def figures(text):
    """Figures printed as 'name = number'."""
    result = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        result[name.strip()] = float(value)
    return result


@pytest.fixture
def post():
    """Run a post script on a folder; returns (exit code, figures, stderr)."""
    def run(module, folder, *arguments, vdd="1.2"):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
        done = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=120)
        shown = figures(done.stdout) if done.returncode == 0 else done.stdout
        return done.returncode, shown, done.stderr
    return run
