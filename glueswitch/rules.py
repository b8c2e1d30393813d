import json
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "tech" / "sg13g2_rules.json"


class Rules:
    def __init__(self, values, source):
        self.values = values        # um, as the kit spells each name
        self.source = source
        self.grid = round(self["grid"] * 1000)
        if self.grid <= 0:
            raise ValueError(f"{source}: grid {self['grid']} um is not positive")

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise KeyError(f"rule {name} is not in {self.source}") from None

    def __contains__(self, name):
        return name in self.values

    def nm(self, name):
        value = self[name]
        nanometres = round(value * 1000)
        if abs(value * 1000 - nanometres) > 1e-6 or nanometres % self.grid:
            raise ValueError(f"rule {name} = {value} um is off the {self.grid} nm grid")
        return nanometres


def load_rules(path=None):
    path = Path(path) if path else TABLE
    try:
        table = json.loads(path.read_bytes())
    except ValueError as error:
        raise ValueError(f"{path}: not a rule table ({error})") from None

    values = table.get("rules") if isinstance(table, dict) else None
    if not isinstance(values, dict):
        raise ValueError(f"{path}: no rules object")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{path}: rule {name} is {value!r}, not a number")
    return Rules(values, path)
