"""Runs of the two-tone decks for tests/test_tone_bench.py, and its long runs against the bench's settings."""
import dataclasses
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from flugmid import benches, ngspice, tone

ROOT = Path(__file__).resolve().parents[1]


def run(block_spec, netlist, name, folder, models=(), plan=None, temp=None, vdd=None, environ=None):
    """Figures of one rendered deck through ngspice and the bench's own post script, and the run's seconds."""
    environ = dict(os.environ if environ is None else environ)
    settings = {"tone": plan} if plan else {}
    text = benches.render(name, block_spec, **settings)
    temp = block_spec.test_temp_c if temp is None else temp
    vdd = block_spec.test_vdd_v if vdd is None else vdd
    deck = benches.standalone(text, netlist, temp, vdd, models)
    begun = time.monotonic()
    ngspice.run(deck, folder, environ=environ)
    seconds = time.monotonic() - begun
    post = subprocess.run([sys.executable, "-m", "flugmid.tone", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=dict(environ, OPENBLAS_NUM_THREADS="1"))
    assert post.returncode == 0, post.stdout + post.stderr
    return ngspice.parse(post.stdout), seconds


# The references settle for 100 ns, about seven time constants of the gate bias networks (RB times C1). IIP3's
# steps at 12.2 ps, where such a reference moved by 0.002 dB when reltol went from 1e-3 to 1e-5, and the same
# run at 24.4 ps by 0.06 dB. IIP2's steps at 6.1 ps, half the bench's own step, and settles for 60 ns, where
# doubling 40 ns moved IM2 at -35 dBm by 0.12 dB at most in the level sweep. IIP3 is held at the test condition
# and at the worst point of the iip3 row, IIP2 and the settling of the slope bench's lower IM2 level on sample
# 2 at that point, whose IM2 settled slowest in the sweep (doc/benches.rst, Settings).
def reference(level, settle_s, step_s):
    return dataclasses.replace(level, settle_s=settle_s, window_s=50e-9, step_s=step_s)


def doubled(level):
    return dataclasses.replace(level, settle_s=2 * level.settle_s)


LOWER_IM2 = next(level for level in benches.SLOPE_SAMPLE.levels if level.dbm == -40.0)
IIP3_REFERENCE = benches.TonePlan(levels=(reference(benches.IIP3_LEVEL, 100e-9, 12.2e-12),),
                                  figures=(("iip3", (-25.0,)),))
IIP2_REFERENCE = benches.TonePlan(levels=(reference(benches.IIP2_LEVEL, 60e-9, 6.1e-12),),
                                  figures=(("iip2", (-35.0,)),))
LOWER = benches.TonePlan(levels=(LOWER_IM2,), figures=(("iip2", (-40.0,)),))
LOWER_DOUBLED = benches.TonePlan(levels=(doubled(LOWER_IM2),), figures=(("iip2", (-40.0,)),))

# name: corner, temp, vdd, sample, deck, plan
LONG_RUNS = {
    "tt_own": ("tt", 27, 1.2, 0, "tone", None),
    "tt_reference": ("tt", 27, 1.2, 0, "tone", IIP3_REFERENCE),
    "ff_wcs_own": ("ff_wcs", 85, 1.08, 0, "tone", None),
    "ff_wcs_reference": ("ff_wcs", 85, 1.08, 0, "tone", IIP3_REFERENCE),
    "iip2_own": ("ff_wcs", 85, 1.08, 2, "tone_sample", None),
    "iip2_reference": ("ff_wcs", 85, 1.08, 2, "tone_sample", IIP2_REFERENCE),
    "lower": ("ff_wcs", 85, 1.08, 2, "slope_sample", LOWER),
    "lower_doubled": ("ff_wcs", 85, 1.08, 2, "slope_sample", LOWER_DOUBLED),
}


def long_run(block_spec, netlist, folder, deck, models, plan, temp, vdd, environ):
    """(figures, IM2 of the last level in dBV, seconds) of one long run."""
    figures, seconds = run(block_spec, netlist, deck, folder, models, plan, temp, vdd, environ)
    read = tone.read_plan(folder / tone.PLAN)
    level = read.levels[-1]
    im2 = tone.measure(*tone.read_waveform(folder / level.waveform, level), read, level.pin_dbm).im2_v
    return figures, 20 * math.log10(im2), seconds


def start(pool, block_spec, netlist, work):
    """Every long run submitted to the pool, the long ones first so that its workers finish together.

    The models, paths and environment are taken here, before the other tests run, because some of those change
    PDK_ROOT or the working folder while the runs go on in their threads."""
    environ = dict(os.environ)
    netlist = Path(netlist).resolve()
    futures = {}
    for name in sorted(LONG_RUNS, key=lambda name: LONG_RUNS[name][5] is None):
        corner_name, temp, vdd, sample, deck, plan = LONG_RUNS[name]
        corner = next(corner for corner in block_spec.corners if corner.name == corner_name)
        models = [*ngspice.sample_models(corner.mos, corner.res, corner.cap, mismatch=sample > 0),
                  f".option seed={max(sample, 1)}"]
        futures[name] = pool.submit(long_run, block_spec, netlist, Path(work).resolve() / name, deck, models,
                                    plan, temp, vdd, environ)
    return futures
