"""Each built cell has an area goal at its kit equivalent's area, as its description gives it."""
import tomllib
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent


def area_goal_faults(config, descriptions):
    """Built cells without their area goal, goals whose bound differs from the description, and
    area goals of cells that are not built, as text."""
    cells = config["library"]["cells"]
    goals = {}
    for goal in config.get("goal", []):
        cell, _, figure = goal.get("figure", "").partition(".")
        if figure == "area_um2":
            goals.setdefault(cell, []).append(goal)
    faults = []
    for cell in cells:
        kit = descriptions[cell].get("kit_equivalent")
        if not isinstance(kit, dict) or "area_um2" not in kit:
            faults.append(f"{cell}: the description gives no kit equivalent area")
            continue
        found = goals.get(cell, [])
        if len(found) != 1:
            faults.append(f"{cell}: {len(found)} area goals")
        elif found[0].get("max") != kit["area_um2"] or "min" in found[0]:
            faults.append(f"{cell}: area goal {found[0]} against kit area {kit['area_um2']} um2")
    faults += [f"{cell}: area goal of a cell that is not built" for cell in sorted(set(goals) - set(cells))]
    return faults


def project():
    config = tomllib.loads((ROOT / "signoff" / "glueswitch.toml").read_text())
    descriptions = {cell: yaml.safe_load((ROOT / "cells" / f"{cell}.yaml").read_text())
                    for cell in config["library"]["cells"]}
    return config, descriptions


def test_every_built_cell_has_its_area_goal():
    assert area_goal_faults(*project()) == []


def test_a_missing_goal_is_seen():
    config, descriptions = project()
    config["goal"] = [goal for goal in config["goal"] if goal["figure"] != "cfgbit.area_um2"]
    assert area_goal_faults(config, descriptions) == ["cfgbit: 0 area goals"]


def test_a_looser_goal_is_seen():
    config, descriptions = project()
    for goal in config["goal"]:
        if goal["figure"] == "cfgbit.area_um2":
            goal["max"] = descriptions["cfgbit"]["kit_equivalent"]["area_um2"] + 0.01
    assert len(area_goal_faults(config, descriptions)) == 1


def test_a_goal_of_an_unbuilt_cell_is_seen():
    config, descriptions = project()
    config["goal"].append({"figure": "nokit_cell.area_um2", "max": 1.0})
    assert area_goal_faults(config, descriptions) == ["nokit_cell: area goal of a cell that is not built"]


def test_a_description_without_kit_area_is_seen():
    config, descriptions = project()
    descriptions["cfgbit"] = {key: value for key, value in descriptions["cfgbit"].items()
                              if key != "kit_equivalent"}
    assert area_goal_faults(config, descriptions) == ["cfgbit: the description gives no kit equivalent area"]
