"""Shield check"""

import math

import klayout.db as db

from .gds import box_text
from .rings import Result


def swath(drawing, shield, width):
    """The region of a flat-ended path of this width along the shield's centreline."""
    points = [db.DPoint(x, y) for x, y in shield.path]
    path = db.DPath(points, width, 0, 0)
    return db.Region(path.polygon().to_itype(drawing.dbu))


def covered(drawing, net, layer, need):
    """What of need the shapes of net on layer leave open."""
    return need - drawing.shapes(net, layer)


def open_words(drawing, left, what):
    pieces = sorted(left.merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    where = box_text(pieces[0].bbox(), drawing.dbu)
    more = f" and {len(pieces) - 1} more places" if len(pieces) > 1 else ""
    return f"{what} open at {where}{more}"


def check_one(drawing, shield):
    """Faults of one shield, as words."""
    wire = swath(drawing, shield, shield.width)
    inner = swath(drawing, shield, shield.width + 2 * shield.spacing)
    full = swath(drawing, shield, shield.width + 2 * shield.spacing + 2 * shield.shield_width)
    beside = full - inner
    needs = [(shield.layer, beside, f"beside shield on {shield.layer}"),
             (shield.below, full, f"plate on {shield.below}"),
             (shield.above, full, f"plate on {shield.above}")]

    # the wire on one net of its own name
    faults = []
    nets = drawing.labelled(shield.wire)
    if not nets:
        faults.append(f"no net is labelled {shield.wire}")
    else:
        best = min(nets, key=lambda net: covered(drawing, net, shield.layer, wire).area())
        left = covered(drawing, best, shield.layer, wire)
        if not left.is_empty():
            faults.append(open_words(drawing, left, f"wire {shield.wire} on {shield.layer}"))
        if shield.net in drawing.names(best):
            faults.append(f"wire {shield.wire} is shorted to {shield.net}")

    # every shield piece on one net of the shield's name
    nets = drawing.labelled(shield.net)
    if not nets:
        return faults + [f"no net is labelled {shield.net}"]

    def gaps(net):
        return [(covered(drawing, net, layer, need), what) for layer, need, what in needs]

    best = min(nets, key=lambda net: sum(left.area() for left, _ in gaps(net)))
    for left, what in gaps(best):
        if not left.is_empty():
            faults.append(open_words(drawing, left, what))
    return faults


def check(drawing, shields):
    results = []
    for shield in shields:
        faults = check_one(drawing, shield)
        if faults:
            results.append(Result(shield.name, False, "FAIL, " + "; ".join(faults), "shield"))
        else:
            length = sum(math.dist(a, b) for a, b in zip(shield.path, shield.path[1:]))
            results.append(Result(shield.name, True, f"pass, {shield.wire} on {shield.layer} shielded by {shield.net} "
                                                     f"beside and on {shield.below} and {shield.above} over {length:g} um", "shield"))
    return results
