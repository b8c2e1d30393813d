import threading

import pytest

from glueswitch.simulation import CharacteriseError, cpu_seconds, run_batch

# A tiny circuit held to a 1 ps step for 400 ns, and the same circuit for 2 ns at the default step.
BUSY = """* busy
V1 a 0 pulse(0 1 0 1n 1n 1n 4n)
R1 a b 1k
C1 b 0 1p
.tran 1p 400n 0 1p
.meas tran last find v(b) at=400n
.end
"""
IDLE = "* idle\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.tran 1n 2n\n.meas tran last find v(b) at=2n\n.end\n"


# CPU ACCOUNTING
# Each thread counts the CPU time of its own runs, so the characteriser can charge a task's runs to its cell.

def test_each_thread_counts_its_own_runs(tmp_path):
    counted = {}

    def runs(name, decks):
        start = cpu_seconds()
        for number, deck in enumerate(decks):
            run_batch(deck, tmp_path / f"{name}{number}", name)
        counted[name] = cpu_seconds() - start

    busy = threading.Thread(target=runs, args=("busy", [BUSY]))
    idle = threading.Thread(target=runs, args=("idle", [IDLE, IDLE]))
    for thread in (busy, idle):
        thread.start()
    for thread in (busy, idle):
        thread.join()
    assert counted["busy"] > 0.3
    assert 0 < counted["idle"] < 0.3 * counted["busy"]


def test_failed_run_still_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="broken: ngspice exited 1"):
        run_batch("* broken\n.include no_such_file.sp\n.tran 1n 2n\n.end\n", tmp_path, "broken")
    assert "no_such_file.sp" in (tmp_path / "run.log").read_text()
