"""Batch ngspice runs on the IHP SG13G2 models, one folder and one thread a run."""
import os
import re
import subprocess
from pathlib import Path


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
# [ \t] and not \s, so that a match never starts on a blank line above the error it quotes
ERROR = re.compile(r"^[ \t]*(error|fatal)\b|could not find|unknown (subckt|model)|failed!|singular matrix|timestep too small",
                   re.I | re.M)


class SimulationError(RuntimeError):
    pass


def models(mos, res, cap):
    """The .lib lines of one corner, as sections of cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib."""
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    return [f".lib {folder}/cornerMOSlv.lib {mos}", f".lib {folder}/cornerRES.lib {res}",
            f".lib {folder}/cornerCAP.lib {cap}"]


def sample_models(mos, res, cap, mismatch):
    """Every .lib line of one corner as sign-off's sample decks load it, with the _mismatch sections if asked."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    suffix = "_mismatch" if mismatch else ""
    return [f".lib {folder}/cornerMOSlv.lib {mos}{suffix}", f".lib {folder}/cornerMOShv.lib {mos}{suffix}",
            f".lib {folder}/cornerRES.lib {res}{suffix}", f".lib {folder}/cornerCAP.lib {cap}{suffix}",
            f".lib {folder}/cornerHBT.lib hbt_typ{suffix}", f".lib {folder}/cornerDIO.lib dio_tt",
            f".include {folder}/sg13g2_bondpad.lib"]


def spiceinit(environ=None):
    environ = os.environ if environ is None else environ
    folder = Path(environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in sorted(folder.glob("*.osdi"))]) + "\n"


def parse(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def run(deck, folder, want=(), environ=None):
    """Runs a deck in its own folder and returns its figures; fails on any ngspice error or a missing figure.

    environ stands in for the process's environment, for runs started from a thread."""
    folder = Path(folder)
    environ = os.environ if environ is None else environ
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(environ))
    (folder / "deck.sp").write_text(deck)
    environment = dict(environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except FileNotFoundError as missing:
        raise SimulationError(f"ngspice is not installed: {missing}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise SimulationError(f"ngspice failed in {folder} (see run.log): {first_error(log)}")
    figures = parse(done.stdout)
    missing = [name for name in want if name not in figures]
    if missing:
        raise SimulationError(f"ngspice in {folder} printed no {', '.join(missing)}")
    return figures


def first_error(log):
    match = ERROR.search(log)
    if not match:
        return "exit status non-zero"
    line_start = log.rfind("\n", 0, match.start()) + 1
    return log[line_start:log.find("\n", match.start())].strip()
