# ==============================================================================
# loop.py  common-mode loop of the integrator nodes
# ==============================================================================
import math

import numpy as np

FREQ = np.geomspace(1e5, 1e9, 321)


class LoopError(Exception):
    pass


# ------------------------------------------------------------------------------
# Gate-line response
# ------------------------------------------------------------------------------
def response(table, freq):
    """Measured transfer of a node load from VCM to its output current, normalised.

    table holds freq_hz, mag and phase_deg as measured on the built cell,
    magnitude and phase relative to its lowest frequency. freq may be
    scaled, so points beyond the table hold its last pole's roll-off.
    """
    try:
        points = np.asarray(table["freq_hz"], dtype=float)
        magnitude = np.asarray(table["mag"], dtype=float)
        phase = np.asarray(table["phase_deg"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"loop response table is incomplete: {error}") from None
    if len(points) < 3 or not (len(points) == len(magnitude) == len(phase)):
        raise LoopError("loop response table needs three or more points of equal length")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(magnitude)) and np.all(np.isfinite(phase))):
        raise LoopError("loop response table holds a value that is not a number")
    if np.any(np.diff(points) <= 0) or np.any(magnitude <= 0):
        raise LoopError("loop response table must rise in frequency and hold positive magnitudes")

    freq = np.asarray(freq, dtype=float)
    log_points = np.log(points)
    log_freq = np.log(np.clip(freq, points[0], None))
    log_magnitude = np.interp(log_freq, log_points, np.log(magnitude))
    angle = np.interp(log_freq, log_points, phase)

    # beyond the table: the slope and phase of its last decade go on
    beyond = freq > points[-1]
    if np.any(beyond):
        slope = (np.log(magnitude[-1]) - np.log(magnitude[-2])) / (log_points[-1] - log_points[-2])
        log_magnitude = np.where(beyond, np.log(magnitude[-1]) + slope * (np.log(np.maximum(freq, points[-1]))
                                                                         - log_points[-1]), log_magnitude)
    return np.exp(log_magnitude) * np.exp(1j * np.radians(angle))


# ------------------------------------------------------------------------------
# Loop gain and crossing
# ------------------------------------------------------------------------------
def loop_gain(gcm, shape, c_node, c_port, freq=FREQ):
    """Return ratio of the loop broken at the load's port, as the node_load bench injects it.

    gcm is the load's common-mode transconductance per side at low
    frequency, shape its normalised response (P, F), c_node the node's
    common-mode capacitance per side without the load and c_port the load's
    own port capacitance.
    """
    omega = 2 * math.pi * np.asarray(freq)
    gcm, c_node, c_port = (np.asarray(value, dtype=float)[..., None] for value in (gcm, c_node, c_port))
    return (gcm * shape + 1j * omega * c_port) / (1j * omega * c_node)


def crossing(freq, gain):
    """Unity-gain frequency and phase margin of each row of a complex loop gain (P, F).

    A row that starts below one has no crossing and gives 0 Hz and 0 degrees;
    a row that never falls below one gives NaN, which the sizer counts as
    broken.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.atleast_2d(gain)
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise LoopError("loop gain holds a value that is not a number")
    below = magnitude <= 1
    first = np.argmax(below, axis=-1)
    found = below.any(axis=-1)
    rows = np.arange(len(gain))
    index = np.maximum(first, 1)
    upper, lower = magnitude[rows, index - 1], magnitude[rows, index]
    phase = np.unwrap(np.angle(gain), axis=-1)

    # rows without a crossing divide by zero here and are replaced below
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.log(upper) / (np.log(upper) - np.log(lower))
        log_freq = np.log(freq[index - 1]) + share * (np.log(freq[index]) - np.log(freq[index - 1]))
        angle = phase[rows, index - 1] + share * (phase[rows, index] - phase[rows, index - 1])
    ugf = np.where(found, np.exp(log_freq), np.nan)
    margin = np.where(found, 180.0 + np.degrees(angle), np.nan)
    starts_below = found & (first == 0)
    return np.where(starts_below, 0.0, ugf), np.where(starts_below, 0.0, margin)
