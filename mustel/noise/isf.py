import numpy as np

from mustel import measure


def phase_shifts(reference, kicked, kicks, settle=2.0, least=2):
    """Phase shift (rad) that each kick leaves, from the edges of a kicked run against an unkicked one.

    reference and kicked hold the same edge train of the two runs, edge for edge; kicks holds the kick times,
    increasing, with at least settle periods plus `least` edges between one kick and the next and after the last.
    The offset kicked - reference is averaged over the edges from settle periods after a kick to the next
    kick, and each kick's shift is the step in that offset, positive when the edges come earlier.
    """
    reference, kicked = measure._pair(("reference edges", "kicked edges"), reference, kicked, 4)
    reference = measure._edge_times("reference", reference, 4)
    kicked = measure._edge_times("kicked", kicked, 4)
    kicks = measure._edge_times("kick", kicks, 1)
    period = float(np.median(np.diff(reference)))
    if kicks[0] <= reference[0] + period or kicks[-1] >= reference[-1]:
        raise measure.MeasurementError("a kick lies outside the edge trains")

    offset = kicked - reference
    bounds = np.concatenate([[reference[0] - period], kicks, [reference[-1] + period]])
    levels = []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        first = start + (settle * period if index else 0.0)
        inside = (reference > first) & (reference < stop)
        if np.count_nonzero(inside) < least:
            raise measure.MeasurementError(f"fewer than {least} settled edges after kick {index}")
        levels.append(float(np.mean(offset[inside])))
    return -2 * np.pi * np.diff(levels) / period


def kick_phases(edges, kicks):
    """Phase (rad, 0 to 2 pi) of each kick in the cycle that starts at each of edges, from an unkicked run."""
    edges = measure._edge_times("phase reference", edges, 2)
    kicks = measure._series("kicks", kicks, 1)
    place = np.searchsorted(edges, kicks, side="right") - 1
    if np.any(place < 0) or np.any(place >= edges.size - 1):
        raise measure.MeasurementError("a kick lies outside the reference edges")
    return 2 * np.pi * (kicks - edges[place]) / (edges[place + 1] - edges[place])


def isf(phases, shifts, charge, q_max):
    """ISF samples Gamma(phase) = shift q_max / charge, sorted by phase."""
    phases, shifts = measure._pair(("phases", "shifts"), phases, shifts, 1)
    charge, q_max = measure._positive("charge", charge), measure._positive("q_max", q_max)
    if np.any((phases < 0) | (phases > 2 * np.pi)):
        raise measure.MeasurementError("phases lie outside 0 to 2 pi")
    order = np.argsort(phases)
    return phases[order], shifts[order] * q_max / charge


def fourier(phases, gamma, harmonics=3):
    """Least-squares Fourier series of ISF samples: the dc term and (cos, sin) pairs up to harmonics.

    At least 2 harmonics + 2 samples are needed, so the fit has a residual.
    """
    phases, gamma = measure._pair(("phases", "gamma"), phases, gamma, 2 * harmonics + 2)
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    solution = np.linalg.lstsq(np.column_stack(columns), gamma, rcond=None)[0]
    return float(solution[0]), [(float(solution[2 * order - 1]), float(solution[2 * order]))
                                for order in range(1, harmonics + 1)]


def rms(dc, pairs):
    """RMS of a Fourier series over a cycle."""
    return float(np.sqrt(dc ** 2 + sum(a * a + b * b for a, b in pairs) / 2))
