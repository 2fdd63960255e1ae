"""Centroids of drawn device groups, for the matching report of the OTA layout."""


class CentroidError(ValueError):
    """A group has no area to take a centre of."""


def centroid(pieces):
    """Area-weighted centre (x, y) of pieces given as (area, x, y)."""
    pieces = list(pieces)
    total = sum(area for area, _, _ in pieces)
    if not pieces or total <= 0:
        raise CentroidError("no area")
    return (sum(area * x for area, x, _ in pieces) / total,
            sum(area * y for area, _, y in pieces) / total)


def spread(members):
    """Widest gap (dx, dy) between the centroids of a group's members.

    members maps a name to its pieces (area, x, y). A group needs two members at least.
    """
    if len(members) < 2:
        raise CentroidError(f"a group needs two members, got {sorted(members)}")
    centres = []
    for name, pieces in members.items():
        try:
            centres.append(centroid(pieces))
        except CentroidError:
            raise CentroidError(f"{name} has no area") from None
    xs = [x for x, _ in centres]
    ys = [y for _, y in centres]
    return max(xs) - min(xs), max(ys) - min(ys)
