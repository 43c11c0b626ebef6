import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_dtbg_netlist_matches_its_generator(tmp_path):
    fresh = tmp_path / "dtbg.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_dtbg.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "spice" / "dtbg.spice").read_text()
