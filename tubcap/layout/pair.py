"""Common-centroid differential pair with dummies"""

from dataclasses import replace


def interleave(first, second):
    """Unit order A B B A, repeated for more units, so both sides share one centroid."""
    if first.get("m", 1) != second.get("m", 1) or first["m"] % 2:
        raise ValueError(f"{first['name']} and {second['name']} need the same even number of units")
    order = []
    for index in range(first["m"] // 2):
        order += [first, second, second, first] if index % 2 == 0 else [second, first, first, second]
    return order


def units(first, second, dummy_net, make):
    """The pair's devices in drawing order, with one dummy at each end on dummy_net.

    make(card, name) turns a netlist card into a drawn device.
    """
    order = interleave(first, second)
    drawn, count = [], {}
    for card in order:
        count[card["name"]] = count.get(card["name"], 0) + 1
        drawn.append(make(card, f"{card['name']}_{count[card['name']]}"))
    ends = []
    for side in ("left", "right"):
        dummy = replace(drawn[0], name=f"DUMMY_{first['name']}_{side}", drain=dummy_net, gate=dummy_net, source=dummy_net)
        ends.append(dummy)
    return [ends[0], *drawn, ends[1]]
