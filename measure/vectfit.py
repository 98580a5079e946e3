import numpy as np
from scipy import linalg

from measure.waveform import MeasureError


class Rational:
    """h(s) = direct + sum of residue / (s - pole), each complex pair listed once (imag > 0)."""

    def __init__(self, poles, residues, direct):
        self.poles = np.asarray(poles, dtype=complex)
        self.residues = np.asarray(residues, dtype=complex)
        self.direct = float(direct)

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        value = np.full(s.shape, self.direct, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            value += residue / (s - pole)
            if pole.imag > 0:
                value += np.conj(residue) / (s - np.conj(pole))
        return value


def _basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    return np.array(columns).T


def _solve(matrix, vector, weight):
    """Weighted least squares over real and imaginary parts, with the columns scaled to one."""
    matrix = matrix * weight[:, None]
    vector = vector * weight
    matrix = np.vstack([matrix.real, matrix.imag])
    vector = np.concatenate([vector.real, vector.imag])
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    return linalg.lstsq(matrix / scale, vector)[0] / scale


def _relocate(s, data, poles, weight):
    basis = _basis(s, poles)
    order = basis.shape[1]
    matrix = np.hstack([basis, np.ones((len(s), 1)), -data[:, None] * basis])
    solution = _solve(matrix, data, weight)
    sigma = solution[order + 1:]

    # ZEROS OF SIGMA
    state = np.zeros((order, order))
    drive = np.zeros(order)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            state[index, index] = pole.real
            drive[index] = 1
            index += 1
        else:
            state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            drive[index] = 2
            index += 2
    zeros = linalg.eigvals(state - np.outer(drive, sigma))
    return _unique(zeros)


def _unique(roots):
    """Stable roots, one of each complex pair."""
    roots = np.where(roots.real > 0, -roots.real + 1j * roots.imag, roots)
    kept = []
    for root in roots:
        if abs(root.imag) <= 1e-9 * abs(root):
            kept.append(complex(root.real, 0))
        elif root.imag > 0:
            kept.append(root)
    return np.array(sorted(kept, key=abs))


def fit(frequency, data, order=8, iterations=12):
    """Vector fit of sampled h(j*2*pi*f), weighted by 1/|h|, with stable poles."""
    frequency = np.asarray(frequency, dtype=float)
    data = np.asarray(data, dtype=complex)
    if frequency.ndim != 1 or len(frequency) != len(data) or len(frequency) < 2 * order + 2:
        raise MeasureError(f"vector fit needs more than {2 * order + 1} points, got {len(frequency)}")
    if not np.all(np.isfinite(data)) or np.any(data == 0):
        raise MeasureError("vector fit got a zero or non-finite sample")
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(data)

    # STARTING POLES
    peaks = 2 * np.pi * np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), order // 2)
    poles = -peaks / 100 + 1j * peaks
    if order % 2:
        poles = np.append(poles, -2 * np.pi * frequency[0])

    for _ in range(iterations):
        poles = _relocate(s, data, poles, weight)

    # RESIDUES
    basis = _basis(s, poles)
    matrix = np.hstack([basis, np.ones((len(s), 1))])
    solution = _solve(matrix, data, weight)
    residues = []
    index = 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(solution[index], 0))
            index += 1
        else:
            residues.append(complex(solution[index], solution[index + 1]))
            index += 2
    return Rational(poles, residues, solution[-1])


def error(model, frequency, data):
    """Largest relative error of a fit over the samples."""
    data = np.asarray(data, dtype=complex)
    return float(np.max(np.abs(model(2j * np.pi * np.asarray(frequency)) / data - 1)))
