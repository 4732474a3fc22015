import math

from model import pumpcode

WINDOW = pumpcode.WINDOW


def count(freq, n, f_ref):
    """fb edges in a window of 64 reference cycles, ring at freq, total ratio n"""
    return math.floor(WINDOW * freq / (n * f_ref))


def band_search(counts):
    """the logic's search: three steps of successive approximation from band 4 at vpre_mid, then the
    neighbour not yet counted, keeping the count nearer 64; counts(band) gives the window's count"""
    band, result, last_kept, count_low, count_high = 4, 0, False, None, None
    for step in range(3):
        c = counts(band)
        if c < WINDOW:
            result, last_kept, count_low = band, True, c
        else:
            last_kept, count_high = False, c
        if step == 2:
            neighbour = (6 if band == 7 else band + 1) if c < WINDOW else band - 1
            break
        band = (band if c < WINDOW else result) | (2 >> step)

    c = counts(neighbour)
    near = abs(c - WINDOW)
    if last_kept:
        take = near < abs(count_low - WINDOW)
    else:
        take = near <= abs(count_high - WINDOW)
    if take:
        return neighbour, c
    return (result, count_low) if last_kept else (result + 1, count_high)


def calibrate(counts_mid, counts_far_of):
    """band, count at vpre_mid, far preset, count there, delta and pump code as the logic sets them;
    counts_far_of(band, preset) gives the count at the far preset; cal_error when out of reach"""
    band, c_mid = band_search(counts_mid)
    far = "hi" if c_mid < WINDOW else "lo"
    c_far = counts_far_of(band, far)
    delta = min(abs(c_far - c_mid), 63)
    error = (band == 7 and far == "hi" and c_far < WINDOW) or (band == 0 and far == "lo" and c_far > WINDOW)
    return dict(band=band, count_mid=c_mid, far=far, count_far=c_far, delta=delta,
                code=pumpcode.code_from_delta(delta), cal_error=bool(error))
