import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = ROOT / "xschem" / "gen"


def test_device_table_schematics_match_their_generators(tmp_path):
    for cell in ("julbar_bias", "julbar_tune"):
        out = tmp_path / f"{cell}.sch"
        subprocess.run([sys.executable, str(GENERATORS / f"{cell}.py"), str(out)], check=True, cwd=ROOT)
        assert out.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text(), cell


def test_detector_divider_block_matches_its_generator():
    printed = subprocess.run([sys.executable, str(GENERATORS / "det_divider.py")], check=True,
                             capture_output=True, text=True, cwd=ROOT).stdout.splitlines()
    schematic = (ROOT / "xschem" / "julbar_det.sch").read_text().splitlines()
    start = schematic.index(printed[0])
    assert schematic[start:start + len(printed)] == printed
