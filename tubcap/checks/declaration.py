"""Guard declarations read strictly"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

KINDS = ("ptap", "ntap", "isolated")


class DeclarationError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    name: str
    kind: str
    net: str
    encloses: tuple
    well_net: str = ""
    dummies: int = 0


@dataclass(frozen=True)
class Shield:
    name: str
    net: str
    wire: str
    layer: str
    below: str
    above: str
    width: float
    spacing: float
    shield_width: float
    path: tuple


@dataclass(frozen=True)
class Declaration:
    path: Path
    rings: tuple
    shields: tuple


def _text(where, entry, key):
    value = entry[key]
    if not isinstance(value, str) or not value.strip():
        raise DeclarationError(f"{where}: {key} must be a non-empty string, not {value!r}")
    return value


def _length(where, entry, key):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DeclarationError(f"{where}: {key} must be a positive number of um, not {value!r}")
    return float(value)


def _keys(where, entry, required, optional=()):
    if not isinstance(entry, dict):
        raise DeclarationError(f"{where} is not a table")
    if unknown := sorted(set(entry) - set(required) - set(optional)):
        raise DeclarationError(f"{where}: unknown key {', '.join(unknown)}")
    if missing := [key for key in required if key not in entry]:
        raise DeclarationError(f"{where}: missing key {', '.join(missing)}")


def _ring(where, entry):
    required = ["name", "kind", "net", "encloses"]
    if isinstance(entry, dict) and entry.get("kind") == "isolated":
        required.append("well_net")
    _keys(where, entry, required, ["dummies"])
    name, kind, net = (_text(where, entry, key) for key in ("name", "kind", "net"))
    where = f"{where} ({name})"
    if kind not in KINDS:
        raise DeclarationError(f"{where}: unknown kind {kind!r}; the kinds are {', '.join(KINDS)}")
    encloses = entry["encloses"]
    if not isinstance(encloses, list) or not encloses or not all(isinstance(one, str) and one for one in encloses):
        raise DeclarationError(f"{where}: encloses must be a non-empty list of names")
    if len(set(encloses)) != len(encloses):
        raise DeclarationError(f"{where}: encloses names a device or ring twice")
    dummies = entry.get("dummies", 0)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise DeclarationError(f"{where}: dummies must be a whole number of at least 0, not {dummies!r}")
    well_net = _text(where, entry, "well_net") if kind == "isolated" else ""
    return Ring(name, kind, net, tuple(encloses), well_net, dummies)


def _shield(where, entry, metals):
    keys = ["name", "net", "wire", "layer", "below", "above", "width", "spacing", "shield_width", "path"]
    _keys(where, entry, keys)
    name, net, wire, layer, below, above = (_text(where, entry, key) for key in keys[:6])
    where = f"{where} ({name})"
    for key, value in (("layer", layer), ("below", below), ("above", above)):
        if value not in metals:
            raise DeclarationError(f"{where}: {key} {value!r} is not a metal of the kit ({', '.join(metals)})")
    if len({layer, below, above}) != 3:
        raise DeclarationError(f"{where}: layer, below and above must be three different metals")
    if net == wire:
        raise DeclarationError(f"{where}: the shield net and the wire are both {net}")
    width, spacing, shield_width = (_length(where, entry, key) for key in keys[6:9])
    path = entry["path"]
    points = []
    if isinstance(path, list):
        for point in path:
            if isinstance(point, list) and len(point) == 2 and \
                    all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in point):
                points.append((float(point[0]), float(point[1])))
    if not isinstance(path, list) or len(points) != len(path) or len(points) < 2:
        raise DeclarationError(f"{where}: path must be a list of at least two [x, y] points in um")
    if any(a == b for a, b in zip(points, points[1:])):
        raise DeclarationError(f"{where}: path repeats a point")
    return Shield(name, net, wire, layer, below, above, width, spacing, shield_width, tuple(points))


def read(path, metals):
    """Rings and shields of a guard declaration; metals are the kit's metal names that a shield may use."""
    path = Path(path)
    if not path.is_file():
        raise DeclarationError(f"no guard declaration {path}")
    try:
        with path.open("rb") as stream:
            table = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeclarationError(f"{path}: not TOML ({error})") from None
    if unknown := sorted(set(table) - {"ring", "shield"}):
        raise DeclarationError(f"{path}: unknown key {', '.join(unknown)}")
    for key in ("ring", "shield"):
        if not isinstance(table.get(key, []), list):
            raise DeclarationError(f"{path}: {key} must be an array of tables ([[{key}]])")
    rings = tuple(_ring(f"{path.name}: ring {index}", entry) for index, entry in enumerate(table.get("ring", []), start=1))
    shields = tuple(_shield(f"{path.name}: shield {index}", entry, metals)
                    for index, entry in enumerate(table.get("shield", []), start=1))
    names = [one.name for one in rings + shields]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise DeclarationError(f"{path.name}: the name {', '.join(repeated)} is used twice")
    ring_names = {ring.name for ring in rings}
    for ring in rings:
        if ring.name in ring.encloses:
            raise DeclarationError(f"{path.name}: ring {ring.name} encloses itself")
    _order(rings, ring_names, path)
    return Declaration(path, rings, shields)


def _order(rings, names, path):
    """Refuse rings that enclose each other in a cycle."""
    inner = {ring.name: [name for name in ring.encloses if name in names] for ring in rings}
    done, active = set(), set()

    def visit(name):
        if name in done:
            return
        if name in active:
            raise DeclarationError(f"{path.name}: ring {name} encloses itself through other rings")
        active.add(name)
        for child in inner[name]:
            visit(child)
        active.discard(name)
        done.add(name)

    for ring in rings:
        visit(ring.name)


def ordered(rings):
    """Rings with every enclosed ring ahead of the ring around it."""
    names = {ring.name for ring in rings}
    placed, found = set(), []
    while len(found) < len(rings):
        for ring in rings:
            if ring.name not in placed and all(name in placed for name in ring.encloses if name in names):
                placed.add(ring.name)
                found.append(ring)
    return found
