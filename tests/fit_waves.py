import numpy as np

PS = 1e-12
NS = 1e-9


def clock(rises, width, stop, high=0.7, step=1 * PS, edge=20 * PS):
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        corners_v += [0.0, high, high, 0.0]
    t = np.arange(0.0, stop + step / 2, step)
    return t, np.interp(t, corners_t, corners_v)
