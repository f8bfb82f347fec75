import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "logic" / "transistor_liberty.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBRARY = """library (sky130_fd_sc_hd__tt_025C_1v80) {
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.023999999;
    }
    cell ("sky130_fd_sc_hd__tapvpwrvgnd_1") {
        area : 1.2512;
    }
}
"""


def costed(tmp_path, text):
    source, target = tmp_path / "in.lib", tmp_path / "out.lib"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(KIT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def test_areas_become_transistor_counts(tmp_path):
    print("costing an inverter, a reset flip-flop and a tap cell")
    result, target = costed(tmp_path, LIBRARY)
    assert result.returncode == 0, result.stderr
    areas = [line.split(":")[1].strip(" ;") for line in target.read_text().splitlines() if "area" in line]
    # The tap cell has no transistor, so it keeps its area
    assert areas == ["2", "28", "1.2512"]


def test_a_library_with_no_known_cell_fails(tmp_path):
    print("costing a library of unknown cells")
    result, _ = costed(tmp_path, LIBRARY.replace("sky130_fd_sc_hd__", "nokit__"))
    assert result.returncode != 0
    assert "no cell area" in result.stderr


@pytest.mark.parametrize("missing", ["kit", "library"])
def test_a_missing_file_fails(tmp_path, missing):
    print(f"costing with the {missing} file missing")
    source, target = tmp_path / "in.lib", tmp_path / "out.lib"
    source.write_text(LIBRARY)
    kit = tmp_path / "absent.spice" if missing == "kit" else KIT
    library = tmp_path / "absent.lib" if missing == "library" else source
    result = subprocess.run([sys.executable, str(SCRIPT), str(kit), str(library), str(target)], capture_output=True, text=True)
    assert result.returncode != 0
