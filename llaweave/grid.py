# ---------------------------------------------------------------------------
# grid.py  drawing-grid rounding and evenly spaced contact centres
# ---------------------------------------------------------------------------


def floor_grid(value, grid=10):
    return grid * (value // grid)


def ceil_grid(value, grid=10):
    return -grid * (-value // grid)


def contact_centres(start, end, pitch):
    """Centres from start to end, both included, at least pitch apart.

    Every centre lies on the 5 nm grid when start and end do.
    """
    if end < start:
        raise ValueError(f"contact row from {start} to {end} nm runs "
                         f"backwards")
    length = end - start
    intervals = max(1, length // pitch)
    step = floor_grid(length // intervals, 5)
    return [start + k * step for k in range(intervals)] + [end]
