"""The tone bench on cubic stand-ins whose intercepts are known by hand, and its settings against a long run."""
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from flugmid import benches, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CUBIC = CASES / "tone_cubic.spice"
HIGHPASS = CASES / "tone_cubic_highpass.spice"


def coefficients(case):
    found = re.search(r"^\.param a1=(\S+) a2=(\S+) a3=(\S+)$", case.read_text(), re.M)
    assert found, f"{case}: no .param line with a1, a2 and a3"
    return tuple(map(float, found.groups()))


def by_formula_10(case):
    """IIP3 and IIP2 of formula (10) as the available power of one tone at the 50 ohm port, in dBm.

    The balun is matched, so x = v(INP, INN) is the port's open-circuit voltage over sqrt(2), and one tone of
    peak x has x^2 / 200 W available at the port. Formula (10) gives x^2 / 2 (power into 1 ohm), which is
    100 times that.
    """
    a1, a2, a3 = coefficients(case)
    iip3 = 2 / 3 * abs(a1 / a3) / 100
    iip2 = 1 / 2 * (a1 / a2) ** 2 / 100
    return 10 * math.log10(iip3 / 1e-3), 10 * math.log10(iip2 / 1e-3)


def run(block_spec, netlist, name, folder, models=(), plan=None, temp=None, vdd=None):
    """Figures of one rendered deck through ngspice and the bench's own post script, and the run's seconds."""
    settings = {"tone": plan} if plan else {}
    text = benches.render(name, block_spec, **settings)
    temp = block_spec.test_temp_c if temp is None else temp
    vdd = block_spec.test_vdd_v if vdd is None else vdd
    deck = benches.standalone(text, netlist, temp, vdd, models)
    begun = time.monotonic()
    ngspice.run(deck, folder)
    seconds = time.monotonic() - begun
    post = subprocess.run([sys.executable, "-m", "flugmid.tone", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    assert post.returncode == 0, post.stdout + post.stderr
    return ngspice.parse(post.stdout), seconds


@pytest.mark.parametrize("case", [CUBIC, HIGHPASS], ids=["bare", "highpass"])
def test_intercepts_by_formula_10(block_spec, tmp_path, case):
    figures, _ = run(block_spec, case, "tone", tmp_path / "tone")
    iip3, iip2 = by_formula_10(case)
    print(f"\n{case.name}: IIP3 {figures['iip3_dbm']:.3f} dBm against {iip3:.3f}, "
          f"IIP2 {figures['iip2_dbm']:.3f} dBm against {iip2:.3f}")
    assert figures["iip3_dbm"] == pytest.approx(iip3, abs=0.1)
    assert figures["iip2_dbm"] == pytest.approx(iip2, abs=0.1)


@pytest.mark.parametrize("case", [CUBIC, HIGHPASS], ids=["bare", "highpass"])
def test_slopes_of_the_cubic(block_spec, tmp_path, case):
    figures, _ = run(block_spec, case, "slope", tmp_path / "slope")
    print(f"\n{case.name}: IM3 slope {figures['im3_slope']:.4f}, IM2 slope {figures['im2_slope']:.4f}")
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["im2_slope"] == pytest.approx(2.0, abs=0.01)


# Tones switched on at full amplitude leave an offset on the high-pass that decays through the window and
# lands on IM2 at 20 MHz. Without the ramp IIP2 read 22.3 dB low behind the high-pass and moved by less than
# 0.001 dB on the bare cubic.
@pytest.mark.parametrize("case, least, most", [(HIGHPASS, 20.0, math.inf), (CUBIC, 0.0, 0.01)],
                         ids=["highpass", "bare"])
def test_ramp_keeps_the_switch_on_out_of_iip2(block_spec, tmp_path, case, least, most):
    ramped, _ = run(block_spec, case, "tone", tmp_path / "ramped")
    switched, _ = run(block_spec, case, "tone", tmp_path / "switched", plan=benches.TonePlan(ramp_s=1e-12))
    moved = ramped["iip2_dbm"] - switched["iip2_dbm"]
    print(f"\n{case.name}: IIP2 {ramped['iip2_dbm']:.3f} dBm ramped, {switched['iip2_dbm']:.3f} dBm switched on")
    assert least <= abs(moved) <= most
    assert switched["iip3_dbm"] == pytest.approx(ramped["iip3_dbm"], abs=0.1)


# the test condition, and the worst point of the iip3 row at the calibrated code (doc/benches.rst)
@pytest.mark.parametrize("corner_name, temp, vdd", [("tt", 27, 1.2), ("ff_wcs", 85, 1.08)],
                         ids=["tt", "ff_wcs_hot"])
def test_bench_settings_against_a_long_run(block_spec, extracted, tmp_path, corner_name, temp, vdd):
    corner = next(corner for corner in block_spec.corners if corner.name == corner_name)
    models = ngspice.models(corner.mos, corner.res, corner.cap)

    # 100 ns is about seven time constants of the gate bias networks (RB times C1). At 12.2 ps this reference
    # moved by 0.002 dB when reltol went from 1e-3 to 1e-5, where the same run at 24.4 ps moved by 0.06 dB.
    reference = benches.TonePlan(settle_s=100e-9, step_s=12.2e-12)
    with ThreadPoolExecutor(2) as pool:
        own = pool.submit(run, block_spec, extracted, "tone", tmp_path / "own", models, None, temp, vdd)
        long = pool.submit(run, block_spec, extracted, "tone", tmp_path / "reference", models, reference, temp, vdd)
        (own, own_seconds), (long, long_seconds) = own.result(), long.result()
    print(f"\nIIP3 {own['iip3_dbm']:.3f} dBm in {own_seconds:.1f} s, reference {long['iip3_dbm']:.3f} dBm"
          f" in {long_seconds:.1f} s")
    assert own["iip3_dbm"] == pytest.approx(long["iip3_dbm"], abs=0.1)
