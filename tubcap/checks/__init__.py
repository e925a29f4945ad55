"""Guard-ring and shield check"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT, kits, netlist
from .declaration import DeclarationError, ordered, read


class CheckError(RuntimeError):
    pass


@dataclass
class Report:
    cell: str
    results: list = field(default_factory=list)
    problem: str = ""

    @property
    def passed(self):
        return not self.problem and bool(self.results) and all(result.passed for result in self.results)

    def lines(self):
        if self.problem:
            return [f"{self.cell}: FAIL, {self.problem}"]
        return [f"{self.cell} {result.kind} {result.name}: {result.text}" for result in self.results]


def metals(kit):
    """Names that a shield may use: the conductors of the kit's [check] stack."""
    return list(kit["check"]["stack"][0::2])


def paths(kit, cell, gds=None, schematic=None, guards=None):
    folder = ROOT / "build" / kit.name / cell
    return (Path(gds) if gds else folder / f"{cell}.gds",
            Path(schematic) if schematic else folder / f"{cell}.spice",
            Path(guards) if guards else ROOT / "cells" / cell / "guards.toml")


def declares(cell):
    """Whether a cell's guard declaration has rings or shields, or can't be read and so must fail."""
    path = ROOT / "cells" / cell / "guards.toml"
    if not path.is_file():
        return False
    try:
        with path.open("rb") as stream:
            table = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError):
        return True
    return bool(table.get("ring") or table.get("shield") or set(table) - {"ring", "shield"})


def load_kit(name):
    try:
        return kits.load(name)
    except kits.UnknownKit as error:
        raise CheckError(str(error)) from None


def check_cell(kit, cell, gds=None, schematic=None, guards=None):
    """Check the declared rings and shields of one cell against its GDS."""
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        raise CheckError("the klayout Python module is missing, so no GDS can be read") from None
    from . import shields
    from .gds import Drawing, GdsError
    from .rings import RingError, Rings

    report = Report(cell)
    gds_path, schematic_path, guards_path = paths(kit, cell, gds, schematic, guards)
    try:
        declaration = read(guards_path, metals(kit))
        if not declaration.rings and not declaration.shields:
            raise DeclarationError(f"{guards_path} declares no ring and no shield")

        # read the schematic only where rings need its devices
        cards = []
        if declaration.rings:
            if not schematic_path.is_file():
                raise CheckError(f"no schematic {schematic_path}")
            cards = netlist.transistors(schematic_path.read_text(), kit.name)
            if not cards:
                raise CheckError(f"{schematic_path} has no transistor of kit {kit.name}")

        drawing = Drawing(gds_path, kit, cell)
        if declaration.rings:
            report.results += Rings(drawing, ordered(declaration.rings), cards).check()
        report.results += shields.check(drawing, declaration.shields)
    except (CheckError, DeclarationError, GdsError, RingError, OSError) as error:
        report.problem = str(error)
    return report
