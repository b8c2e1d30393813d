import os
import shutil
from pathlib import Path

import pytest

from glueswitch import cli
from glueswitch.cdl import NetlistError
from glueswitch.inputs import cell_inputs, is_current, stamp_path, synthesiser_files

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("cfgbit", "rmux4_lr", "pnor8_sl")


@pytest.fixture
def tree(tmp_path):
    """A copy of the cells, the synthesiser's sources and tech/, each cell stamped as drawn."""
    shutil.copytree(ROOT / "glueswitch", tmp_path / "glueswitch",
                    ignore=shutil.ignore_patterns("__pycache__", "*.so"))
    shutil.copytree(ROOT / "tech", tmp_path / "tech", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "cells").mkdir()
    for cell in CELLS:
        for suffix in (".cdl", ".yaml"):
            shutil.copy(ROOT / "cells" / f"{cell}{suffix}", tmp_path / "cells")
    for folder in ("gds", "lef"):
        (tmp_path / folder).mkdir()
    for cell in CELLS:
        (tmp_path / "gds" / f"{cell}.gds").write_text("drawn")
        (tmp_path / "lef" / f"{cell}.lef").write_text("drawn")
        stamp_path(cell, tmp_path / "gds").write_text(f"{inputs(tmp_path, cell)}\n")
    return tmp_path


def inputs(tree, cell):
    return cell_inputs(cell, tree / "cells", synthesiser_files(tree / "glueswitch", tree / "tech"))


def redrawn(tree):
    return [cell for cell in CELLS if not is_current(cell, inputs(tree, cell), tree / "gds", tree / "lef")]


def append(path, text):
    path.write_text(path.read_text() + text)


# WHAT A CHANGE REDRAWS

def test_an_unchanged_tree_redraws_nothing(tree):
    assert redrawn(tree) == []


def test_new_file_times_alone_redraw_nothing(tree):
    for path in tree.rglob("*"):
        os.utime(path, (1, 1))
    assert redrawn(tree) == []


def test_a_changed_cdl_redraws_its_cell_alone(tree):
    append(tree / "cells" / "rmux4_lr.cdl", "* widened\n")
    assert redrawn(tree) == ["rmux4_lr"]


def test_a_changed_description_redraws_its_cell_alone(tree):
    append(tree / "cells" / "cfgbit.yaml", "# moved\n")
    assert redrawn(tree) == ["cfgbit"]


@pytest.mark.parametrize("changed", ["tech/sg13g2_rules.json", "glueswitch/assemble.py", "glueswitch/routing.cpp"])
def test_a_changed_rule_table_or_synthesiser_source_redraws_every_cell(tree, changed):
    append(tree / changed, "\n")
    assert redrawn(tree) == list(CELLS)


def test_a_new_synthesiser_source_redraws_every_cell(tree):
    (tree / "glueswitch" / "extra.py").write_text("\n")
    assert redrawn(tree) == list(CELLS)


def test_bytecode_and_the_built_router_redraw_nothing(tree):
    (tree / "glueswitch" / "__pycache__").mkdir()
    (tree / "glueswitch" / "__pycache__" / "router.cpython-312.pyc").write_bytes(b"\0")
    (tree / "glueswitch" / "_routing.so").write_bytes(b"\0")
    assert redrawn(tree) == []


def test_a_rule_table_given_apart_changes_the_inputs(tree):
    rules = tree / "rules.json"
    shutil.copy(tree / "tech" / "sg13g2_rules.json", rules)
    sources = synthesiser_files(tree / "glueswitch", tree / "tech")
    before = cell_inputs("cfgbit", tree / "cells", sources, rules)
    append(rules, "\n")
    assert cell_inputs("cfgbit", tree / "cells", sources, rules) != before


# MISSING OR DAMAGED

@pytest.mark.parametrize("view", ["gds/pnor8_sl.gds", "lef/pnor8_sl.lef", "gds/pnor8_sl.inputs"])
def test_a_missing_view_or_stamp_redraws_the_cell(tree, view):
    (tree / view).unlink()
    assert redrawn(tree) == ["pnor8_sl"]


def test_a_garbled_stamp_redraws_the_cell(tree):
    stamp_path("cfgbit", tree / "gds").write_text("not a digest\n")
    assert redrawn(tree) == ["cfgbit"]


def test_a_missing_cdl_is_refused_by_name(tree):
    (tree / "cells" / "cfgbit.cdl").unlink()
    with pytest.raises(NetlistError, match="cfgbit.*cfgbit.cdl"):
        inputs(tree, "cfgbit")


# THE SYNTH COMMAND

def synth(tree, monkeypatch, capsys, *extra):
    """Runs glueswitch synth on the tree with drawing replaced by a record of the cells drawn."""
    drawn = []
    monkeypatch.setattr(cli, "synthesiser_files", lambda: synthesiser_files(tree / "glueswitch", tree / "tech"))
    monkeypatch.setattr(cli, "writer_versions", lambda: [])
    monkeypatch.setattr(cli, "import_ihp", lambda: None)
    monkeypatch.setattr(cli, "synth_cell", lambda args, cell, rules, inputs: drawn.append(cell))
    code = cli.main(["synth", *CELLS, "--jobs", "2", "--cells", str(tree / "cells"), "--gds-dir",
                     str(tree / "gds"), "--lef-dir", str(tree / "lef"), *extra])
    return code, drawn, capsys.readouterr().out


def test_synth_draws_the_changed_cell_alone_in_its_own_process(tree, monkeypatch, capsys):
    append(tree / "cells" / "rmux4_lr.cdl", "* widened\n")
    code, drawn, out = synth(tree, monkeypatch, capsys)
    assert code == 0
    # a worker process would not have seen the replaced drawing, so one cell is drawn here
    assert drawn == ["rmux4_lr"]
    assert out.count("kit import:") == 1
    assert "cfgbit: drawn from these inputs already, kept" in out
    assert "pnor8_sl: drawn from these inputs already, kept" in out


def test_synth_with_nothing_changed_imports_no_kit(tree, monkeypatch, capsys):
    code, drawn, out = synth(tree, monkeypatch, capsys)
    assert (code, drawn) == (0, [])
    assert "kit import:" not in out


def test_synth_force_draws_every_cell(tree, monkeypatch, capsys):
    monkeypatch.setattr(cli.multiprocessing, "get_context", pytest.fail)
    code, drawn, _ = synth(tree, monkeypatch, capsys, "--force", "--jobs", "1")
    assert (code, drawn) == (0, list(CELLS))


def test_synth_names_a_cell_whose_cdl_is_missing_and_fails(tree, monkeypatch, capsys):
    (tree / "cells" / "cfgbit.cdl").unlink()
    append(tree / "cells" / "pnor8_sl.cdl", "* changed\n")
    code, drawn, _ = synth(tree, monkeypatch, capsys)
    assert code == 1
    assert drawn == ["pnor8_sl"]
