"""Study: pnor8_sl's low level against the pseudo-NMOS expression of the lecture.

At each of the six corners, ngspice sweeps one pull-down (sg13_lv_nmos) and the load (sg13_lv_pmos)
at the sizes of cells/pnor8_sl.cdl, and the study takes V_T, k and V_DSAT of each from the sweeps.
These go into the V_OL expression of Lecture 7 ("Ratioed logic (pseudo-NMOS, DCVSL), dynamic
precharge-evaluate logic and domino cascades", section 2.12 (2)), in its approximate and its full
quadratic form, for one input high and for all eight high. The study prints the parameters, the
predicted V_OL and the low level that ngspice finds on the extracted netlist with SL = 0. The
prediction is no pass mark: the study fails only when a run fails or a figure is missing, garbled or
not physical. doc/studies.rst names the run it quotes.

    .venv/bin/python study/pseudo_nmos_vol.py [--netlist build/extracted/pnor8_sl.spice] [--jobs N]
"""
import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glueswitch.spice import NUMBER, SpiceError, run_deck  # noqa: E402

# name: (process, VDD, temperature)
CORNERS = {
    "tt": ("tt", 1.20, 25),
    "ss": ("ss", 1.08, 125),
    "ss_cold": ("ss", 1.08, -40),
    "sf": ("sf", 1.08, 125),
    "fs": ("fs", 1.08, 125),
    "ff_hot": ("ff", 1.32, 125),
}
LINEAR_VDS = 0.05
SWEEP_STEP = 0.005
PULL_DOWNS = [f"MN{k}" for k in range(8)]
LOAD = "MP0"
PORTS = ["A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "SL", "Z", "VDD", "VSS"]
INPUTS_HIGH = (1, 8)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    width_um: float
    length_um: float
    polarity: int       # +1 for NMOS, -1 for PMOS

    @property
    def label(self):
        return f"{self.model} w={self.width_um:.2f}u l={self.length_um:.2f}u"


@dataclass(frozen=True)
class Parameters:
    vt: float           # V, magnitude
    k: float            # A/V2
    vdsat: float        # V, magnitude
    idsat: float        # A, at |V_GS| = |V_DS| = VDD
    long_channel: bool  # I_Dsat at or above k (VDD - V_T)^2 / 2, so V_DSAT is taken as VDD - V_T


# DRAWN SIZES

def drawn_devices(cdl_text):
    """The pull-down and the load of pnor8_sl as drawn. All eight pull-downs must be alike, since
    the expression takes eight of them as one device of eight times the k."""
    sizes = {}
    for line in cdl_text.splitlines():
        words = line.split()
        if not words or words[0] not in PULL_DOWNS + [LOAD]:
            continue
        if len(words) < 6:
            raise StudyError(f"pnor8_sl schematic: {words[0]} has too few fields")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = (um(values[key]) for key in ("w", "l"))
        except KeyError as missing:
            raise StudyError(f"pnor8_sl schematic: {words[0]} has no {missing.args[0]}=") from None
        sizes[words[0]] = (words[5], width, length)
    missing = [name for name in PULL_DOWNS + [LOAD] if name not in sizes]
    if missing:
        raise StudyError(f"pnor8_sl schematic: no {', '.join(missing)}")
    if len({sizes[name] for name in PULL_DOWNS}) != 1:
        raise StudyError("pnor8_sl schematic: the pull-downs MN0 to MN7 differ in model or size")
    nmos, pmos = sizes["MN0"], sizes[LOAD]
    return Device(nmos[0], nmos[1], nmos[2], +1), Device(pmos[0], pmos[1], pmos[2], -1)


def um(text):
    match = re.fullmatch(rf"({NUMBER})([un])", text.strip().lower())
    if not match:
        raise StudyError(f"pnor8_sl schematic: size {text} is not in u or n")
    value = float(match.group(1))
    return value if match.group(2) == "u" else value / 1000


# DECKS

def sweep_deck(device, corner):
    """Both sweeps of one device with source and body at 0: I_D against V_GS at |V_DS| = 50 mV, and
    I_D against V_DS at |V_GS| = VDD. A PMOS takes negative voltages, so that its body sits at its
    source as the load's does at VDD. The written current is the drain current's magnitude."""
    _, vdd, _ = CORNERS[corner]
    sign = device.polarity
    current = "-i(Vd)" if sign > 0 else "i(Vd)"
    return "\n".join([
        f"{device.label} sweeps at {corner}",
        f"XM d g 0 0 {device.model} w={device.width_um:.2f}u l={device.length_um:.2f}u ng=1 m=1",
        "Vd d 0 0",
        "Vg g 0 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter Vd dc = {sign * LINEAR_VDS:g}",
        f"dc Vg 0 {sign * vdd:g} {sign * SWEEP_STEP:g}",
        f"wrdata linear.txt {current}",
        "let linear_points = length(v(g))",
        "print linear_points",
        f"alter Vg dc = {sign * vdd:g}",
        f"dc Vd 0 {sign * vdd:g} {sign * SWEEP_STEP:g}",
        f"wrdata output.txt {current}",
        "let output_points = length(v(d))",
        "print output_points",
        ".endc",
        ".end",
    ]) + "\n"


def cell_deck(corner):
    """pnor8_sl with SL = 0, once with A0 high and once with all eight inputs high, each instance on
    its own supply so that its current reads alone."""
    one = " ".join(["high"] + ["0"] * 7)
    eight = " ".join(["high"] * 8)
    return "\n".join([
        f"pnor8_sl low level at {corner}",
        "Vhigh high 0 {vdd}",
        "Vone supply_one 0 {vdd}",
        "Veight supply_eight 0 {vdd}",
        f"Xone {one} 0 z_one supply_one 0 pnor8_sl",
        f"Xeight {eight} 0 z_eight supply_eight 0 pnor8_sl",
        ".control",
        "op",
        "let vol_1 = v(z_one)",
        "let vol_8 = v(z_eight)",
        "let current_1 = -i(Vone)",
        "let current_8 = -i(Veight)",
        "print vol_1",
        "print vol_8",
        "print current_1",
        "print current_8",
        ".endc",
        ".end",
    ]) + "\n"


def check_ports(netlist_text, path):
    found = re.findall(r"(?im)^\.subckt[ \t]+pnor8_sl\b(.*)$", netlist_text)
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} subcircuits pnor8_sl, the study needs one")
    ports = [port.upper() for port in found[0].split()]
    if ports != PORTS:
        raise StudyError(f"{path}: pnor8_sl has ports {' '.join(ports)}, the study drives {' '.join(PORTS)}")


# SWEEP OUTPUT

def figure(figures, name, where):
    if name not in figures:
        raise StudyError(f"{where}: ngspice printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise StudyError(f"{where}: {name} is {value}")
    return value


def read_sweep(path, points, vdd, polarity, where):
    """The bias magnitudes and drain currents of one wrdata file, checked against the sweep that
    the deck asked for: 0 to VDD in 5 mV steps, with as many rows as ngspice counted."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{where}: sweep output {path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0].split()) != 2:
        raise StudyError(f"{where}: {path.name} has no header of two columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise StudyError(f"{where}: {path.name} line {number} is garbled: {line.strip()!r}")
        rows.append(row)
    expected = round(vdd / SWEEP_STEP) + 1
    if len(rows) != expected or points != expected:
        raise StudyError(f"{where}: {path.name} has {len(rows)} rows and ngspice counted {points:g}, "
                         f"the sweep has {expected}")
    bias = polarity * numpy.array([row[0] for row in rows])
    current = numpy.array([row[1] for row in rows])
    steps = numpy.diff(bias)
    if abs(bias[0]) > 1e-9 or abs(bias[-1] - vdd) > 1e-6 or numpy.any(abs(steps - SWEEP_STEP) > 1e-6):
        raise StudyError(f"{where}: {path.name} does not sweep 0 to {vdd:g} V in {SWEEP_STEP * 1000:g} mV steps")
    return bias, current


# EXTRACTION

def threshold(vgs, current, vds):
    """V_T by the maximum-gm linear extrapolation of I_D against V_GS at a small V_DS."""
    gm = numpy.gradient(current, vgs)
    peak = int(numpy.argmax(gm))
    if gm[peak] <= 0:
        raise StudyError("gm is nowhere positive")
    return vgs[peak] - current[peak] / gm[peak] - vds / 2


def extract(linear, output, vdd, where):
    """V_T, k, V_DSAT and I_Dsat of one device, from its sweeps as magnitudes.

    k comes from the linear sweep at |V_GS| = VDD and V_DSAT from I_Dsat at |V_GS| = |V_DS| = VDD
    through the unified model, so that k V_DSAT (VDD - V_T - V_DSAT/2) returns I_Dsat exactly
    except in the long-channel case."""
    vgs, linear_current = linear
    vds, output_current = output
    try:
        vt = threshold(vgs, linear_current, LINEAR_VDS)
    except StudyError as error:
        raise StudyError(f"{where}: {error}") from None
    overdrive = vdd - vt
    if not 0 < vt < vdd - LINEAR_VDS:
        raise StudyError(f"{where}: V_T is {vt:.3f} V, outside 0 to {vdd - LINEAR_VDS:.3f} V")
    on_current, idsat = linear_current[-1], output_current[-1]
    if on_current <= 0 or idsat <= 0:
        raise StudyError(f"{where}: drain current at full gate drive is {on_current:.3g} A at "
                         f"{LINEAR_VDS * 1000:g} mV and {idsat:.3g} A at VDD, not positive")
    k = on_current / (overdrive * LINEAR_VDS - LINEAR_VDS ** 2 / 2)
    # The saturated current still rises with V_DS, so I_Dsat at V_DS = VDD can reach the long-channel
    # ceiling k V_GT^2 / 2, where the quadratic has no real root (the pull-down at ss_cold, by 0.16%).
    # We then take V_DSAT = V_GT, the lecture's long-channel case, and flag it, since the device is
    # sound and only the model runs out.
    discriminant = overdrive ** 2 - 2 * idsat / k
    long_channel = discriminant <= 0
    vdsat = overdrive if long_channel else overdrive - math.sqrt(discriminant)
    return Parameters(vt=vt, k=k, vdsat=vdsat, idsat=idsat, long_channel=long_channel)


def ceiling_excess(parameters, vdd):
    """How far I_Dsat lies above the unified model's long-channel ceiling k (VDD - V_T)^2 / 2."""
    return parameters.idsat / (parameters.k * (vdd - parameters.vt) ** 2 / 2) - 1


# PREDICTION

def load_current(vdd, vt_p, k_p, vdsat_p):
    """The velocity-saturated load's current, k_p |V_DSATp| (VDD - |V_Tp| - |V_DSATp|/2)."""
    return k_p * vdsat_p * (vdd - vt_p - vdsat_p / 2)


def approximate_vol(vdd, vt_n, k_n, vt_p, k_p, vdsat_p, inputs=1):
    """The lecture's V_OL, with the V_OL^2/2 term dropped and n inputs high as one device of n k_n."""
    return load_current(vdd, vt_p, k_p, vdsat_p) / (inputs * k_n * (vdd - vt_n))


def full_vol(vdd, vt_n, k_n, vt_p, k_p, vdsat_p, inputs=1):
    """The lesser root of n k_n [(VDD - V_Tn) V_OL - V_OL^2/2] = the load's current."""
    overdrive = vdd - vt_n
    discriminant = overdrive ** 2 - 2 * load_current(vdd, vt_p, k_p, vdsat_p) / (inputs * k_n)
    if discriminant < 0:
        raise StudyError(f"no real V_OL with {inputs} input(s) high: the load's current is above "
                         "what the pull-down sinks in its linear region")
    return overdrive - math.sqrt(discriminant)


# RUNS

def run(job):
    """One run: a device's sweeps and their parameters, or the cell's low levels and currents."""
    what, corner, folder, netlist, device = job
    process, vdd, temp = CORNERS[corner]
    where = f"{device.label} at {corner}" if device else f"pnor8_sl at {corner}"
    try:
        if device:
            figures = run_deck(sweep_deck(device, corner), [], folder, process, vdd, temp)
            linear = read_sweep(Path(folder, "linear.txt"), figure(figures, "linear_points", where), vdd,
                                device.polarity, f"{where}, V_GS sweep")
            output = read_sweep(Path(folder, "output.txt"), figure(figures, "output_points", where), vdd,
                                device.polarity, f"{where}, V_DS sweep")
            return what, corner, {"parameters": extract(linear, output, vdd, where), "output": output}, ""
        figures = run_deck(cell_deck(corner), [netlist], folder, process, vdd, temp)
        result = {}
        for inputs in INPUTS_HIGH:
            vol = figure(figures, f"vol_{inputs}", where)
            current = figure(figures, f"current_{inputs}", where)
            if not 0 < vol < vdd or current <= 0:
                raise StudyError(f"{where}: with {inputs} input(s) high Z is {vol:.4g} V and the supply "
                                 f"gives {current:.3g} A, not a ratioed low")
            result[inputs] = (vol, current)
        return what, corner, result, ""
    except (SpiceError, StudyError) as error:
        message = str(error)
        if not message.startswith(where):
            message = f"{where}: {message}"
        return what, corner, None, message


def predictions(nmos, pmos, vdd):
    """Approximate and full V_OL for each number of inputs high."""
    arguments = (vdd, nmos.vt, nmos.k, pmos.vt, pmos.k, pmos.vdsat)
    return {inputs: (approximate_vol(*arguments, inputs), full_vol(*arguments, inputs)) for inputs in INPUTS_HIGH}


# REPORT

def simple_table(header, rows):
    widths = [max(len(line[k]) for line in [header] + rows) for k in range(len(header))]
    border = "  ".join("=" * width for width in widths)
    body = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    return "\n".join([border, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(),
                      border] + body + [border])


def saturation(parameters):
    return f"{parameters.vdsat:.3f}" + ("*" if parameters.long_channel else "")


def report(results):
    devices = []
    levels = []
    currents = []
    notes = []
    for corner, (process, vdd, temp) in CORNERS.items():
        if corner not in results:
            continue
        nmos, pmos, cell, predicted, output = results[corner]
        devices.append([corner, process, f"{vdd:.2f}", f"{temp:g}", f"{nmos.vt:.3f}", f"{pmos.vt:.3f}",
                        f"{nmos.k * 1e6:.0f}", f"{pmos.k * 1e6:.1f}", saturation(nmos), saturation(pmos),
                        f"{nmos.idsat * 1e6:.1f}", f"{pmos.idsat * 1e6:.2f}"])
        for name, parameters in (("NMOS", nmos), ("PMOS", pmos)):
            if parameters.long_channel:
                notes.append(f"* {corner} {name}: I_Dsat is {100 * ceiling_excess(parameters, vdd):.2f}% above "
                             "k (VDD - V_T)^2 / 2, so no velocity saturation is found and V_DSAT = VDD - V_T")
        for inputs in INPUTS_HIGH:
            approximate, full = predicted[inputs]
            simulated, supply = cell[inputs]
            levels.append([corner, str(inputs), f"{approximate * 1000:.2f}", f"{full * 1000:.2f}",
                           f"{simulated * 1000:.2f}", f"{approximate / simulated:.3f}", f"{full / simulated:.3f}"])
            # the load's own sweep at the |V_DS| it has in the cell
            at_level = numpy.interp(vdd - simulated, *output)
            expression = load_current(vdd, pmos.vt, pmos.k, pmos.vdsat)
            currents.append([corner, str(inputs), f"{expression * 1e6:.2f}", f"{at_level * 1e6:.2f}",
                             f"{supply * 1e6:.2f}"])
    print("Device parameters: V in V, k in uA/V2, I_Dsat in uA at |V_GS| = |V_DS| = VDD")
    print(simple_table(["corner", "process", "VDD", "T (C)", "V_Tn", "V_Tp", "k_n", "k_p", "V_DSATn",
                        "V_DSATp", "I_Dsatn", "I_Dsatp"], devices))
    for note in notes:
        print(note)
    print()
    print("V_OL in mV with SL = 0, predicted by the expression and simulated on the extracted netlist")
    print(simple_table(["corner", "inputs high", "approx", "full", "simulated", "approx/sim", "full/sim"], levels))
    print()
    print("Load current in uA: the expression's, the load's own sweep at |V_DS| = VDD - V_OL, and the cell's supply")
    print(simple_table(["corner", "inputs high", "expression", "sweep at V_OL", "cell supply"], currents))


# STUDY

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "pnor8_sl.spice")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if not arguments.netlist.is_file():
        raise StudyError(f"no {arguments.netlist}; signoff extract signoff/glueswitch.toml writes it")
    netlist = arguments.netlist.read_text()
    check_ports(netlist, arguments.netlist)
    nmos, pmos = drawn_devices((ROOT / "cells" / "pnor8_sl.cdl").read_text())

    with tempfile.TemporaryDirectory() as scratch:
        jobs = [(what, corner, Path(scratch, f"{corner}_{what}"), netlist, device)
                for corner in CORNERS for what, device in (("nmos", nmos), ("pmos", pmos), ("cell", None))]
        with Pool(arguments.jobs) as pool:
            runs = pool.map(run, jobs)
    found = {(what, corner): (result, error) for what, corner, result, error in runs}

    results, errors = {}, []
    for corner, (_, vdd, _) in CORNERS.items():
        failed = [found[(what, corner)][1] for what in ("nmos", "pmos", "cell") if found[(what, corner)][1]]
        if failed:
            errors += failed
            continue
        pulled, loaded, cell = (found[(what, corner)][0] for what in ("nmos", "pmos", "cell"))
        try:
            predicted = predictions(pulled["parameters"], loaded["parameters"], vdd)
        except StudyError as error:
            errors.append(f"prediction at {corner}: {error}")
            continue
        results[corner] = (pulled["parameters"], loaded["parameters"], cell, predicted, loaded["output"])

    print(f"pnor8_sl pseudo-NMOS low level: pull-down {nmos.label}, load {pmos.label}, "
          f"V_T and k at |V_DS| = {LINEAR_VDS * 1000:g} mV")
    print()
    report(results)
    for error in errors:
        print(f"pseudo_nmos_vol: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"pseudo_nmos_vol: {error}")
