import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
CELLS = ("inv_nand2", "mux4_tree")
# Seeds 0 and 1 gave mux4_tree two placements while its Euler chains followed a set of net names
SEEDS = ("0", "1")
VIEWS = ("gds", "lef")


def start_run(seed, folder):
    command = [sys.executable, "-m", "glueswitch.cli", "synth", *CELLS, "--cells", str(CASES),
               "--gds-dir", str(folder / "gds"), "--lef-dir", str(folder / "lef")]
    return subprocess.Popen(command, cwd=ROOT, env={**os.environ, "PYTHONHASHSEED": seed},
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def runs_at_once():
    """Both runs side by side only where the test workers leave a core to each."""
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return max(1, min(len(SEEDS), len(os.sched_getaffinity(0)) // workers))


@pytest.mark.slow
def test_views_do_not_depend_on_the_hash_seed(tmp_path):
    folders = {seed: tmp_path / f"seed{seed}" for seed in SEEDS}
    at_once = runs_at_once()
    for start in range(0, len(SEEDS), at_once):
        runs = {seed: start_run(seed, folders[seed]) for seed in SEEDS[start:start + at_once]}
        for seed, run in runs.items():
            _, message = run.communicate()
            assert run.returncode == 0, f"PYTHONHASHSEED={seed}: {message.strip()}"

    first, second = (folders[seed] for seed in SEEDS)
    differing = [f"{view}/{cell}.{view}" for cell in CELLS for view in VIEWS
                 if (first / view / f"{cell}.{view}").read_bytes()
                 != (second / view / f"{cell}.{view}").read_bytes()]
    assert differing == [], f"views differ between PYTHONHASHSEED {' and '.join(SEEDS)}"
