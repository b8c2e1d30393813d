"""Runs a bench deck of benches/ on a schematic netlist, outside signoff, for tests and studies.

signoff runs the decks on the extracted netlists at the corners of the configuration; this runs one
at a process, supply and temperature given here, with a header of the same parts (the kit's models,
the temperature, the supply parameter vdd and the cells). Nothing here is a sign-off figure.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpiceError(Exception):
    pass


def kit_file(*parts, what="models"):
    """A file of the kit under PDK_ROOT, which must exist."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError(f"PDK_ROOT is not set, so the kit's {what} cannot be found")
    path = Path(pdk_root, "ihp-sg13g2", *parts)
    if not path.is_file():
        raise SpiceError(f"no {path}")
    return path


def spiceinit():
    return kit_file("libs.tech", "ngspice", ".spiceinit")


def spiceinit_text():
    """The kit's .spiceinit with one thread a run: ngspice otherwise evaluates the models on two,
    whatever OMP_NUM_THREADS says."""
    return "set num_threads=1\n" + spiceinit().read_text()


def cdl_as_spice(text):
    """A CDL netlist as ngspice reads it: the kit's MOS models are subcircuits, so M becomes XM."""
    return re.sub(r"(?m)^M", "XM", text)


def header_lines(process, vdd, temp):
    """The kit's MOS models at a process, the temperature and the supply parameter vdd."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process {process!r}; the kit's are {', '.join(PROCESSES)}")
    return [f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}"]


def run_deck(deck, netlists, folder, process="tt", vdd=1.2, temp=25, timeout=600):
    """Runs the deck's body under a header of models, temperature, vdd and the netlists, in folder.

    Returns every 'name = number' that ngspice printed, names in lower case. Fails on a non-zero
    exit, a failed measure or a run that printed nothing."""
    header = header_lines(process, vdd, temp)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    init = spiceinit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "cells.spice").write_text("\n".join(netlists) + "\n")
    title, _, body = deck.partition("\n")
    header = [title] + header + [".include cells.spice"]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    environment = dict(os.environ, PDK_ROOT=str(init.parents[3]), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}/run.sp: ngspice ran past {timeout} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        # A study's run folder is often gone by the time the message is read, so its first error goes along.
        errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
        first = f" ({errors[0]})" if errors else ""
        raise SpiceError(f"{folder}/run.sp: ngspice exited {result.returncode}{first}, see run.log")
    # ngspice-45 reads a failed measure as 1 in a param expression of others, so one failure voids
    # the run, as it does in signoff.
    failed = re.findall(r"(?m)^\s*\.meas\w*\s+\w+\s+(\w+)\b.*\bfailed!\s*$", result.stdout + result.stderr)
    if failed:
        raise SpiceError(f"{folder}/run.sp: measure {', '.join(name.lower() for name in failed)} failed, "
                         "see run.log")
    # A figure line is "name = number", alone or followed by a measure's "at=", "targ=" and such;
    # ngspice's own report lines ("Stack = 0 bytes.") have words after the number.
    figures = {name.lower(): float(value) for name, value in
               re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=[ \t]*$|[ \t]+\w+[ \t]*=)", result.stdout)}
    if not figures:
        raise SpiceError(f"{folder}/run.sp: ngspice printed no figure, see run.log")
    return figures
