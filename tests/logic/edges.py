import bisect


def nearest_offsets(ref_edges, fb_edges, start, end):
    """Offset of the fb edge nearest each ref edge in [start, end], fb minus ref, or None with no fb edge at all.

    fb_edges must be sorted."""
    offsets = []
    for edge in ref_edges:
        if start <= edge <= end:
            index = bisect.bisect_left(fb_edges, edge)
            near = [fb_edges[i] - edge for i in (index - 1, index) if 0 <= i < len(fb_edges)]
            offsets.append(min(near, key=abs) if near else None)
    return offsets


def count_between(edges, start, end):
    return sum(1 for edge in edges if start <= edge < end)


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign. No offsets, or a ref edge without fb, is an error."""
    if not offsets:
        raise ValueError("no ref edge in the window")
    if any(offset is None for offset in offsets):
        raise ValueError("a ref edge has no fb edge")
    return max(offsets, key=abs)
