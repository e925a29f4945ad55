"""Kit descriptions"""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

FOLDER = Path(__file__).resolve().parent


class UnknownKit(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    data: dict

    def __getitem__(self, key):
        return self.data[key]

    def get(self, key, default=None):
        return self.data.get(key, default)

    @property
    def vdd(self):
        return self.data["vdd"]

    def device(self, kind):
        try:
            return self.data["devices"][kind]
        except KeyError:
            raise KeyError(f"kit {self.name} describes no device of kind {kind!r}") from None

    def path(self, text):
        """A path of the description with $PDK_ROOT filled in."""
        if "PDK_ROOT" not in os.environ and "$PDK_ROOT" in text:
            raise RuntimeError("PDK_ROOT is not set, so the kit's files can't be found")
        return Path(os.path.expandvars(text))


def names():
    return sorted(path.stem for path in FOLDER.glob("*.toml"))


def load(name):
    path = FOLDER / f"{name}.toml"
    if not name or not path.is_file():
        raise UnknownKit(f"unknown kit {name!r}; the kits are {', '.join(names())}")
    with path.open("rb") as stream:
        data = tomllib.load(stream)
    return Kit(data["name"], data)
