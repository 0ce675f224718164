"""Rule LU.b: every part of N+ active outside an N-well within 20 um of a substrate tie."""

import math

import klayout.db as db

from .gds import CheckError, Gds, Result, place, um

LIMIT_NM = 20000
CIRCLE_POINTS = 256   # the polygon lies inside the circle, so the test errs towards failing
SAMPLE_NM = 250


def _boxes(region: db.Region) -> list:
    boxes = []
    for polygon in region.each():
        if not polygon.is_box():
            for part in polygon.decompose_trapezoids():
                if not part.is_box():
                    raise CheckError(f"a tie at {polygon.bbox()} is not Manhattan")
                boxes.append(part.bbox())
        else:
            boxes.append(polygon.bbox())
    return boxes


def _distance(point, boxes) -> float:
    best = math.inf
    for box in boxes:
        dx = max(box.left - point.x, 0, point.x - box.right)
        dy = max(box.bottom - point.y, 0, point.y - box.top)
        best = min(best, math.hypot(dx, dy))
    return best


def _samples(region: db.Region) -> list:
    """Corners, points along the edges and a grid inside every shape."""
    points = []
    for polygon in region.each():
        points.extend(polygon.each_point_hull())
        for edge in polygon.each_edge():
            steps = max(1, int(edge.length() // SAMPLE_NM))
            for step in range(1, steps):
                points.append(db.Point(edge.p1.x + (edge.p2.x - edge.p1.x) * step // steps,
                                       edge.p1.y + (edge.p2.y - edge.p1.y) * step // steps))
        box = polygon.bbox()
        for x in range(box.left + SAMPLE_NM, box.right, SAMPLE_NM):
            for y in range(box.bottom + SAMPLE_NM, box.top, SAMPLE_NM):
                point = db.Point(x, y)
                if polygon.inside(point):
                    points.append(point)
    return points


def check_lu_b(gds_path) -> Result:
    gds = Gds(gds_path)
    result = Result("LU.b", gds.name)
    active, psd, nwell = gds.region("activ"), gds.region("psd"), gds.region("nwell")
    nplus = active - psd - nwell
    ties = ((active & psd) - nwell).interacting(gds.region("cont"))
    if nplus.is_empty():
        result.status = "NOT EXERCISED"
        result.lines.append("no N+ active outside an N-well")
        return result
    if ties.is_empty():
        result.fail(f"{nplus.count()} N+ shapes and no contacted substrate tie")
        return result

    circle = db.Polygon.ellipse(db.Box(-LIMIT_NM, -LIMIT_NM, LIMIT_NM, LIMIT_NM), CIRCLE_POINTS)
    far = nplus - ties.minkowski_sum(circle)
    boxes = _boxes(ties)
    worst, where = -1.0, None
    for point in _samples(nplus) + _samples(far):
        distance = _distance(point, boxes)
        if distance > worst:
            worst, where = distance, point
    result.lines.append(f"{nplus.count()} N+ shapes measured against {ties.count()} ties, "
                        f"farthest point {um(worst)} from a tie at {place(where)}, limit {um(LIMIT_NM)}")
    if not far.is_empty():
        result.fail(f"{far.count()} N+ areas lie farther than {um(LIMIT_NM)} from a tie, the farthest {um(worst)} at {place(where)}")
    return result
