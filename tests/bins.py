import math
import re

EPSILON = 1e-6
BAR = re.compile(r"^\s*(\[[^)\]]*[)\]])[^|]*\|.*?(\d+)$", re.M)


def edge_values(edges, top=None):
    """Values just inside each side of every bin, k + 2 of them in bin k so that no two bins
    hold as many, and the (label, count) that each bin must show."""
    values, expected = [], []
    for k, low in enumerate(edges):
        high = edges[k + 1] if k + 1 < len(edges) else top
        sides = ([low + EPSILON] if low != -math.inf else []) + \
            ([high - EPSILON] if high is not None else [])
        values += (sides * (k + 2))[:k + 2]
        closing = "]" if k + 1 == len(edges) and top is not None else ")"
        expected.append((f"[{low:g}, {math.inf if high is None else high:g}{closing}", k + 2))
    return values, expected


def drawn(text, heading):
    """(label without its unit, count) of each bar of the first histogram after `heading`."""
    block = text.split(heading, 1)[1].split("```\n", 1)[1].split("\n```", 1)[0]
    return [(label, int(count)) for label, count in BAR.findall(block)]
