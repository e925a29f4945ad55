"""Common-centroid differential pair with dummies"""

from dataclasses import replace


def interleave(first, second):
    """Units in the order A B B A, then B A A B, so both sides share one centroid."""
    if len(first) != len(second) or len(first) % 2:
        raise ValueError(f"the pair needs the same even number of units on each side, not {len(first)} and {len(second)}")
    order = []
    for index in range(len(first) // 2):
        a, b = first[2 * index: 2 * index + 2], second[2 * index: 2 * index + 2]
        order += [a[0], b[0], b[1], a[1]] if index % 2 == 0 else [b[0], a[0], a[1], b[1]]
    return order


def units(first, second, dummy_net, make, center=()):
    """The pair's unit devices in drawing order, with one dummy at each end on dummy_net.

    first and second are the unit cards of each side; make(card) turns a card into a drawn device.
    The devices in center, such as the tail, go between the two middle units.
    """
    drawn = [make(card) for card in interleave(first, second)]
    middle = len(drawn) // 2
    drawn = drawn[:middle] + list(center) + drawn[middle:]
    ends = [replace(drawn[0], name=f"DUMMY_{side}", drain=dummy_net, gate=dummy_net, source=dummy_net) for side in ("LEFT", "RIGHT")]
    return [ends[0], *drawn, ends[1]]
