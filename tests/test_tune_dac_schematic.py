import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from test_analysis import harness  # noqa: E402


def test_committed_schematic_is_the_generators(tmp_path):
    written = tmp_path / "tune_dac.sch"
    done = subprocess.run([sys.executable, str(ROOT / "xschem/tune_dac.py"), str(written)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert written.read_text() == (ROOT / "xschem/tune_dac.sch").read_text()


def test_generator_without_output_fails():
    done = subprocess.run([sys.executable, str(ROOT / "xschem/tune_dac.py")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr


if __name__ == "__main__":
    sys.exit(harness(__file__))
