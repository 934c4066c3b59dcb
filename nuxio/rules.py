"""The rule table rules/sg13g2.toml, read once."""

import tomllib
from functools import lru_cache
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"


class RuleTable:
    def __init__(self, path=TABLE):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        self.path = Path(path)
        self.entries = data["rule"]
        self.template = data["template"]
        self.grid = self.template["grid"]

    def __getitem__(self, name):
        return self.entries[name]["value"]

    def __contains__(self, name):
        return name in self.entries

    def snap_up(self, value):
        """Round up to the drawing grid."""
        steps = -(-round(value / self.grid, 6) // 1)
        return round(steps * self.grid, 4)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 4)


@lru_cache(maxsize=None)
def table(path=TABLE):
    return RuleTable(path)
