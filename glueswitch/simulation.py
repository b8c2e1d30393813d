import os
import re
import shutil
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

from glueswitch import spice

# GRID AND THRESHOLDS
SLEWS_NS = (0.02, 0.06, 0.2, 0.6, 2.0)     # input slew, 20% to 80%
LOADS_PF = (0.001, 0.003, 0.01, 0.03, 0.1)
GRID_RATIO = 4                              # neighbouring points differ by less than this
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED_SHARE = 0.1                         # an output within 10% of its rail has settled

# OPTIONS
# ngspice's default charge tolerance (10 fC) is larger than the charge on most nodes of a cell, so it
# lets the step grow through an edge and read rmux4_lr's delay 10% short in a trial; 0.1 fC and
# trtol=1 read it within 0.4% of a run with a 1 ps step.
OPTIONS = ".options trtol=1 chgtol=1e-16"

# A table runs one instance at a time. Alone, under OPTIONS, rmux4_lr's ss_cold rise at 2 ns and
# 1 fF read 8.70 ns against 10.63 ns with the step held under 2 ps, and slews came out up to 2%
# off; reltol=1e-4 brings every entry within a quarter of signoff's allowance.
TABLE_OPTIONS = OPTIONS + " reltol=1e-4"

PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}
CHARACTERISED = ("tt", "ss", "ss_cold")


class CharacteriseError(Exception):
    pass


class MissingFigures(CharacteriseError):
    pass


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        """The Liberty name, as the kit names its own: glueswitch_typ_1p20V_25C."""
        if self.process not in PROCESS_WORDS:
            raise CharacteriseError(f"corner {self.name}: no Liberty name for process {self.process}")
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"glueswitch_{PROCESS_WORDS[self.process]}_{volts}V_{temp}C"


def read_corners(limits, names=CHARACTERISED):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{limits}: cannot read the corners ({error})") from None
    corners = {entry.get("name"): entry for entry in data.get("corner", [])}
    chosen = []
    for name in names:
        if name not in corners:
            raise CharacteriseError(f"{limits}: no corner {name}")
        entry = corners[name]
        try:
            chosen.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{limits}: corner {name} needs process, vdd and temp") from None
    return chosen


def check_grid(values, what):
    """Positive, rising, and each point less than GRID_RATIO times the one before."""
    if len(values) < 2:
        raise CharacteriseError(f"{what} grid has {len(values)} point(s), at least 2 are needed")
    for low, high in zip(values, values[1:]):
        if not 0 < low < high:
            raise CharacteriseError(f"{what} grid must be positive and rising: {low:g} then {high:g}")
        if high >= GRID_RATIO * low:
            raise CharacteriseError(f"{what} grid: {high:g} is {high / low:.2f} times {low:g}, "
                                    f"the limit is under {GRID_RATIO}")


# STIMULUS
def ramp(slew_ns):
    """The full straight ramp whose 20% to 80% time is the slew."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def pwl(points):
    """A PWL source of (ns, volts) points, as a netlist line takes it."""
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def alter_vector(points):
    """The same points as ngspice's alter takes them, in seconds."""
    return "[ " + " ".join(f"{t * 1e-9:.9g} {v:.6g}" for t, v in points) + " ]"


# RUNS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_figures(text, expected, what):
    """The expected 'name = number' lines of an ngspice log; a missing or garbled one fails."""
    found = {}
    for name, value in FIGURE.findall(text):
        name = name.lower()
        if name in found or name not in expected:
            continue
        if not re.fullmatch(NUMBER, value):
            raise CharacteriseError(f"{what}: ngspice printed {name} = {value!r}, which is no number")
        found[name] = float(value)
    missing = [name for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise MissingFigures(f"{what}: ngspice printed no {shown}")
    return found


def spiceinit_text():
    try:
        return spice.spiceinit_text()
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None


def run_ngspice(deck, folder, corner, netlist, what):
    """Runs a deck under the kit's models at the corner and returns what ngspice printed."""
    title, _, body = deck.partition("\n")
    header = [title, f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
              f".include {Path(netlist).resolve()}"]
    return run_batch("\n".join(header) + "\n" + body, folder, what)


_counted = threading.local()


def cpu_seconds():
    """The CPU time of the ngspice runs that this thread has made so far."""
    return getattr(_counted, "seconds", 0.0)


def run_batch(deck, folder, what):
    """Runs a whole deck in folder, one ngspice thread, and returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log, errors = folder / "run.log", folder / "stderr.txt"
    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err,
                                   env=environment)
        # wait4 gives this run's own CPU time, which the pool's other threads do not blur
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    _counted.seconds = cpu_seconds() + usage.ru_utime + usage.ru_stime
    stdout = log.read_text()
    log.write_text(stdout + errors.read_text())
    errors.unlink()
    if code != 0:
        raise CharacteriseError(f"{what}: ngspice exited {code}, see {folder}/run.log")
    return stdout
