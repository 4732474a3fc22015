import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import cp  # noqa: E402

WITH_SELFTEST = sorted(p.stem for p in BENCHES.glob("*.py") if "--selftest" in p.read_text())


@pytest.mark.parametrize("name", WITH_SELFTEST)
def test_bench_selftest(name):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(BENCHES / f"{name}.py"), "--selftest"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr


def currents(up_slope, dn_slope):
    vctrl = np.round(np.arange(0.05, 0.651, 0.005), 4)
    up = 100e-6 * (1 + up_slope * (vctrl - 0.325))
    dn = 100e-6 * (1 + dn_slope * (vctrl - 0.325))
    return vctrl, up, dn


def test_match_window_known():
    # up falls 40 %/V and down rises 40 %/V about 0.325 V: 10 % apart at 0.325 +- 0.125 V
    vctrl, up, dn = currents(-0.4, 0.4)
    low, high, mismatch = cp.match_window(vctrl, up, dn)
    assert low == pytest.approx(0.205, abs=0.006)
    assert high == pytest.approx(0.445, abs=0.006)
    assert mismatch.max() > 0.1


def test_match_window_sides_swapped():
    vctrl, up, dn = currents(-0.4, 0.4)
    assert cp.match_window(vctrl, dn, up)[:2] == cp.match_window(vctrl, up, dn)[:2]


def test_match_window_one_sided():
    # up sags 1 %/10 mV above 0.4 V: 10 % apart from 0.5 V on, matched below
    vctrl, up, dn = currents(0.0, 0.0)
    up = up * (1 - np.clip(vctrl - 0.4, 0, None))
    low, high, _ = cp.match_window(vctrl, up, dn)
    assert low == pytest.approx(0.05)
    assert high == pytest.approx(0.495, abs=0.003)


def test_match_window_centre_outside():
    vctrl, up, dn = currents(0.0, 0.0)
    with pytest.raises(Exception, match="part by more than 10 %"):
        cp.match_window(vctrl, up, dn * 1.3)
