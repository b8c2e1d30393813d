import itertools
import math
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from glueswitch.libread import (LibertyError, cell_pins, find_cell, find_table, parse_liberty,
                                pin_timings, read_liberty)
from glueswitch.verilog import (VerilogError, cell_verilog, parse_expression, read_description,
                                verilog_expression, write_verilog)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verilog"
REAL_LIBERTY = ROOT / "lib" / "glueswitch_typ_1p20V_25C.lib"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
               / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
RELEASE_1 = ["cfgbit", "rmux4_lr", "pnor8_sl"]

# On our grid, slews 0.02 0.06 0.2 0.6 2.0 ns and loads 0.001 0.003 0.01 0.03 0.1 pF, each specify
# delay is the entry in row 1 (0.06 ns) and column 2 (0.01 pF) of its cell_rise or cell_fall table.
ROW, COLUMN = 1, 2
PATH = re.compile(r"\((?:(?:posedge|negedge) )?(\w+) -?=> \(?(\w+)[^=]*\) = \(([^,]+), ([^)]+)\);$",
                  re.MULTILINE)
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")


def specify_delays(verilog_path):
    found = {}
    for source, output, rise, fall in PATH.findall(Path(verilog_path).read_text()):
        found.setdefault((source, output), []).append((float(rise), float(fall)))
    return found


def liberty_delays(cell, row, column):
    found = {}
    for pin in cell_pins(cell):
        for timing in pin_timings(pin):
            if timing.attribute("timing_type", "combinational") not in DELAY_TYPES:
                continue
            rise, fall = find_table(timing, "cell_rise"), find_table(timing, "cell_fall")
            for table in (rise, fall):
                assert math.isclose(table.index_1[row], 0.06)
                assert math.isclose(table.index_2[column], 0.01)
            for source in timing.attribute("related_pin").split():
                found.setdefault((source, pin.name), []).append(
                    (rise.values[row][column], fall.values[row][column]))
    return found


def compare_delays(verilog_path, cell, row, column):
    ours, theirs = specify_delays(verilog_path), liberty_delays(cell, row, column)
    assert ours.keys() == theirs.keys()
    for arc in ours:
        assert len(ours[arc]) == len(theirs[arc]), arc
        for written, entry in zip(sorted(ours[arc]), sorted(theirs[arc])):
            assert written == pytest.approx(entry, rel=5e-4), arc


def compile_verilog(tmp_path, *sources):
    result = subprocess.run(["iverilog", "-g2012", "-gspecify", "-Wall", "-o", str(tmp_path / "sim.vvp"),
                             *map(str, sources)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    warnings = [line for line in result.stderr.splitlines()
                if "Timing checks are not supported" not in line]
    assert not warnings, warnings
    return tmp_path / "sim.vvp"


def simulate(tmp_path, model, cell, inputs, outputs, steps):
    """Each step's output values, read 5 ns after the inputs are applied."""
    bench = ["`timescale 1ns/1ps", "module bench;", f"  reg {', '.join(inputs)};",
             f"  wire {', '.join(outputs)};",
             f"  {cell} dut ({', '.join(f'.{name}({name})' for name in inputs + outputs)});",
             "  initial begin"]
    for step in steps:
        applied = " ".join(f"{name} = 1'b{step[name]};" for name in inputs)
        bench.append(f'    {applied} #5 $display("{"%b" * len(outputs)}", {", ".join(outputs)});')
    bench += ["  end", "endmodule", ""]
    (tmp_path / "bench.v").write_text("\n".join(bench))
    compiled = compile_verilog(tmp_path, model, tmp_path / "bench.v")
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    return [[int(bit) for bit in line] for line in result.stdout.split()]


# LIBERTY READER

def test_reads_the_kits_liberty():
    start = time.perf_counter()
    library = read_liberty(KIT_LIBERTY)
    assert time.perf_counter() - start < 5

    mux = find_cell(library, "sg13g2_mux4_1")
    assert [pin.name for pin in cell_pins(mux)] == ["X", "A0", "A1", "A2", "A3", "S0", "S1"]
    timings = pin_timings(mux.children("pin", "X")[0])
    assert len(timings) == 14
    assert [t.attribute("when") for t in timings if t.attribute("related_pin") == "S0"] == [
        "(!A2 * A3 * S1)", "(!A0 * A1 * !S1)", None, "(A2 * !A3 * S1)", "(A0 * !A1 * !S1)"]

    latch = find_cell(library, "sg13g2_dlhq_1")
    assert latch.children("latch")[0].args == ["IQ", "IQN"]
    assert latch.children("latch")[0].attribute("enable") == "GATE"
    arc = pin_timings(latch.children("pin", "Q")[0])[0]
    table = find_table(arc, "cell_rise")
    assert (table.index_1[1], table.index_2[2], table.values[1][2]) == (0.0966, 0.039, 0.320311)
    width = find_table(pin_timings(latch.children("pin", "GATE")[0])[0], "rise_constraint")
    assert (width.index_2, width.values) == ([], [[0.0798035, 0.852051, 2.08496, 4.13818]])


# The line is where the reader can first tell: an extra brace shows at the file's last one.
GARBLED = [
    ("missing_brace", 7, "pin (B) opens inside pin (A) of line 4"),
    ("missing_semicolon", 4, "missing semicolon after attribute area"),
    ("bad_attribute", 5, "cannot parse attribute direction"),
    ("short_row", 16, "cell_rise (delay_template_5x5) row 3 has 4 values, its indexes ask for 5"),
    ("extra_brace", 9, "closing brace without an open group"),
    ("unclosed_library", 2, "library (unclosed_library) is not closed"),
]


@pytest.mark.parametrize("case, line, words", GARBLED)
def test_garbled_liberty_fails_with_its_line(case, line, words):
    with pytest.raises(LibertyError, match=re.escape(f"{case}.lib:{line}: {words}")):
        read_liberty(CASES / f"{case}.lib")


# Each snippet is one line, so each error is on line 1.
SNIPPETS = [
    ('library (x) { a : "b; }', "quoted string is not closed"),
    ("library (x) { /* a : b; }", "comment is not closed"),
    ("library (x) { a : ; }", "cannot parse attribute a: no value after ':'"),
    ("library (x) { a (1, , 2); }", "cannot parse attribute a: empty argument"),
    ("library (x) { } library (y) { }", "the file must hold one top group"),
    ('library (x) { t (u) { index_2 ("1"); values ("1"); } }', "t (u) has index_2 without index_1"),
    ('library (x) { t (u) { index_1 ("1"); index_2 ("1"); index_3 ("1"); values ("1"); } }',
     "t (u) has index_3"),
    ('library (x) { t (u) { index_1 ("1, 2"); values : "1, 2"; } }',
     "t (u) gives values as a simple attribute"),
    ('library (x) { t (u) { index_1 ("1, 2"); values ("1, 2", "3, 4"); } }',
     "t (u) has 2 rows of values, its indexes ask for 1"),
    ('library (x) { t (u) { index_1 ("1, 2"); values ("1, nan"); } }', "cannot read the number 'nan'"),
]


@pytest.mark.parametrize("text, words", SNIPPETS)
def test_unreadable_liberty_fails(text, words):
    with pytest.raises(LibertyError, match=re.escape(f"snippet:1: {words}")):
        parse_liberty(text, "snippet")


def test_liberty_expressions_keep_their_precedence():
    # Liberty binds ^ tighter than &, Verilog the other way round.
    assert verilog_expression(parse_expression("A ^ B & C")) == "(A ^ B) & C"
    assert verilog_expression(parse_expression("A B + C'")) == "(A & B) | ~C"
    assert verilog_expression(parse_expression("!(A0 | A1) * SL")) == "~(A0 | A1) & SL"


def test_missing_files_fail(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib: cannot read"):
        read_liberty(tmp_path / "nokit.lib")
    with pytest.raises(VerilogError, match="nokit.yaml: cannot read"):
        write_verilog(["nokit"], CASES, CASES / "made_up.lib", tmp_path)
    with pytest.raises(LibertyError, match="no cell nokit"):
        find_cell(read_liberty(CASES / "made_up.lib"), "nokit")


# MODELS

def test_specify_delays_are_the_liberty_entries(tmp_path):
    written = write_verilog(["andn2"], CASES, CASES / "made_up.lib", tmp_path)
    text = written[0].read_text()
    assert text.startswith("// Generated by glueswitch/verilog.py from tests/cases/verilog/andn2.yaml"
                           " and made_up.lib. make lib writes it again, so do not edit it.\n"
                           "`timescale 1ns/1ps\n")

    # cell_rise and cell_fall of made_up.lib at ROW and COLUMN
    assert "(A => Y) = (0.1419, 0.1351);" in text
    assert "(B -=> Y) = (0.1279, 0.1211);" in text
    compare_delays(written[0], find_cell(read_liberty(CASES / "made_up.lib"), "andn2"), ROW, COLUMN)
    compile_verilog(tmp_path, *written)


FAULTS = [
    ("no_slew", "no_slew: pin Y, arc from A: cell_rise index_1 has no slew of 0.06 ns"),
    ("no_load", "no_load: pin Y, arc from A: cell_rise index_2 has no load of 0.01 pF"),
    ("missing_table", "missing_table: pin Y, arc from A: no cell_fall table"),
    ("wrong_function", "wrong_function: output Y is 'A & !B' in the description and 'A & B'"),
    ("negative_hold", "negative_hold: pin A, hold_rising against B, rise_constraint is -0.0001 ns "
                      "without its other half"),
]


@pytest.mark.parametrize("cell, words", FAULTS)
def test_faulty_liberty_cell_fails(cell, words):
    description = dict(read_description(CASES / "andn2.yaml"), name=cell)
    with pytest.raises(VerilogError, match=re.escape(words)):
        cell_verilog(description, find_cell(read_liberty(CASES / "faults.lib"), cell))


def test_garbled_descriptions_fail():
    library = read_liberty(CASES / "release1.lib")
    cfgbit = read_description(ROOT / "cells" / "cfgbit.yaml")
    garbled = [
        (dict(cfgbit, latch=dict(cfgbit["latch"], enable="D")), "cfgbit: latch enable is 'D'"),
        (dict(cfgbit, ports=cfgbit["ports"][1:]), "cfgbit: the description's pins WE input"),
        (dict(cfgbit, ports=[dict(port, function="!!") if port["name"] == "Q_N" else port
                             for port in cfgbit["ports"]]), "cfgbit: output Q_N function"),
    ]
    for description, words in garbled:
        with pytest.raises(VerilogError, match=re.escape(words)):
            cell_verilog(description, find_cell(library, "cfgbit"))


def test_release_1_models_follow_their_functions(tmp_path):
    library = read_liberty(CASES / "release1.lib")
    written = dict(zip(RELEASE_1, write_verilog(RELEASE_1, ROOT / "cells", CASES / "release1.lib",
                                                tmp_path)))
    for cell, path in written.items():
        # The stand-in's tables are 2 x 2, so 0.06 ns and 0.01 pF are row 1 and column 1.
        compare_delays(path, find_cell(library, cell), 1, 1)

    # Z = S1 ? (S0 ? I3 : I2) : (S0 ? I1 : I0), on legal selects only
    inputs = ["I0", "I1", "I2", "I3", "S0", "S0_N", "S1", "S1_N"]
    steps = [dict(zip(["I0", "I1", "I2", "I3", "S0", "S1"], bits)) for bits in
             itertools.product((0, 1), repeat=6)]
    for step in steps:
        step.update(S0_N=1 - step["S0"], S1_N=1 - step["S1"])
    results = simulate(tmp_path, written["rmux4_lr"], "rmux4_lr", inputs, ["Z"], steps)
    assert results == [[step[f"I{2 * step['S1'] + step['S0']}"]] for step in steps]

    # Z = !(A0 | ... | A7 | SL)
    inputs = [f"A{i}" for i in range(8)] + ["SL"]
    steps = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=9)]
    results = simulate(tmp_path, written["pnor8_sl"], "pnor8_sl", inputs, ["Z"], steps)
    assert results == [[int(not any(step.values()))] for step in steps]

    # write 1, hold it with D low, write 0, hold it with D high
    steps = [{"WE": 1, "D": 1}, {"WE": 0, "D": 1}, {"WE": 0, "D": 0},
             {"WE": 1, "D": 0}, {"WE": 0, "D": 0}, {"WE": 0, "D": 1}]
    expected, state = [], None
    for step in steps:
        state = step["D"] if step["WE"] else state
        expected.append([state, 1 - state])
    assert simulate(tmp_path, written["cfgbit"], "cfgbit", ["D", "WE"], ["Q", "Q_N"], steps) == expected

    # Stand-in entries at 0.06 ns on both slews, the hold of D rising exactly 0
    text = written["cfgbit"].read_text()
    for line in ["$setuphold(negedge WE, posedge D, 0.0713, 0);",
                 "$setuphold(negedge WE, negedge D, 0.0671, 0.0031);",
                 "$width(posedge WE, 0.1187);", "(posedge WE => (Q : D)) = (0.2116, 0.2048);"]:
        assert line in text
    assert ("if (I0 == 1'b0 && I1 == 1'b1 && S1 == 1'b0) (S0 => Z)" in written["rmux4_lr"].read_text())
    assert "ifnone (S0 => Z)" in written["rmux4_lr"].read_text()


def test_negative_hold_beside_its_setup_is_one_check(tmp_path):
    # The stand-in's hold of D rising at 0.06 ns on both slews is 0; as -0.0712 it still leaves the
    # window 0.0001 ns wide, and the two go into one $setuphold.
    text = (CASES / "release1.lib").read_text()
    hold = '"0.0094, 0" \\'
    assert text.count(hold) == 1
    path = tmp_path / "negative.lib"
    path.write_text(text.replace(hold, '"0.0094, -0.0712" \\'))
    written = write_verilog(["cfgbit"], ROOT / "cells", path, tmp_path)
    model = written[0].read_text()
    assert "$setuphold(negedge WE, posedge D, 0.0713, -0.0712);" in model
    assert "$hold(" not in model and "$setup(" not in model
    compile_verilog(tmp_path, *written)


def test_real_liberty_delays(tmp_path):
    if not REAL_LIBERTY.exists():
        pytest.skip(f"{REAL_LIBERTY.relative_to(ROOT)} is not built yet")
    cells = tomllib.loads((ROOT / "signoff" / "glueswitch.toml").read_text())["library"]["cells"]
    library = read_liberty(REAL_LIBERTY)
    written = write_verilog(cells, ROOT / "cells", REAL_LIBERTY, tmp_path)
    for cell, path in zip(cells, written):
        compare_delays(path, find_cell(library, cell), ROW, COLUMN)
    compile_verilog(tmp_path, *written)
