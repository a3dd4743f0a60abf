# ---------------------------------------------------------------------------
# fit.py: two-pole fit of a simulated ac response
# ---------------------------------------------------------------------------
"""Two-pole low-pass H0 / (1 + s / (w0 Q) + s^2 / w0^2) fitted to a wrdata response.

Levy's linear form, 1 / H(jw) = (1 - a2 w^2 + j a1 w) / H0, is fitted from the first point up to the
response's own -3 dB frequency only: above it the amplifier's further poles dominate and say
nothing about the two that set the bandwidth.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LEAST_POINTS = 8


class FitError(ValueError):
    """A response that cannot be read or is no second-order low-pass."""


@dataclass(frozen=True)
class Fit:
    f0_hz: float        # w0 / 2 pi
    q: float
    h0: complex         # the fitted low-frequency response (real)
    f3db_hz: float      # where |H| first falls 3 dB below |H0|; the top of the fitted range
    points: int         # points fitted
    error: float        # largest |H_fit / H - 1| over the fitted range

    @property
    def w0(self):
        return 2 * math.pi * self.f0_hz


def read_response(path):
    """(frequency, complex response) arrays from a wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such response file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}, line {number}: not three numbers: {line.strip()!r}") from None
        if len(values) != 3 or not all(math.isfinite(v) for v in values):
            raise FitError(f"{path}, line {number}: not three finite numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < LEAST_POINTS:
        raise FitError(f"{path}: {len(rows)} points, at least {LEAST_POINTS} needed")
    data = np.array(rows)
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError(f"{path}: frequencies must be positive and rising")
    return freq, data[:, 1] + 1j * data[:, 2]


def f3db(freq, h):
    """The first frequency where |h| falls through |h[0]| / sqrt(2), by log interpolation; None if never."""
    mag = np.abs(h)
    limit = mag[0] / math.sqrt(2)
    below = np.nonzero(mag < limit)[0]
    if below.size == 0:
        return None
    i = below[0]
    if i == 0:
        return None
    a, b = math.log(freq[i - 1]), math.log(freq[i])
    ma, mb = math.log(mag[i - 1]), math.log(mag[i])
    return math.exp(a + (math.log(limit) - ma) * (b - a) / (mb - ma))


def two_pole(freq, h, source="response"):
    """The Fit of h over freq, from the first point to the -3 dB frequency."""
    freq, h = np.asarray(freq, float), np.asarray(h, complex)
    if freq.shape != h.shape or freq.size < LEAST_POINTS:
        raise FitError(f"{source}: {freq.size} points, at least {LEAST_POINTS} needed")
    if np.any(h == 0):
        raise FitError(f"{source}: the response is zero at some point")
    top = f3db(freq, h)
    if top is None:
        raise FitError(f"{source}: the response never falls 3 dB below its first point")
    keep = freq <= top
    if keep.sum() < LEAST_POINTS:
        raise FitError(f"{source}: only {int(keep.sum())} points below the -3 dB frequency {top:.4g} Hz")
    w = 2 * math.pi * freq[keep]
    # 1 / H = (1 - a2 w^2) / H0 + j a1 w / H0, with H0 real: the first point's phase is no DC
    y = 1 / h[keep]
    x = w / w[-1]       # scaled, so that the columns of the real part's fit are alike in size
    (c0, c2), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(x), -x ** 2]), y.real, rcond=None)
    c1 = np.dot(y.imag, x) / np.dot(x, x)
    a1, a2 = c1 / c0 / w[-1], c2 / c0 / w[-1] ** 2
    if not (a1 > 0 and a2 > 0):
        raise FitError(f"{source}: no second-order low-pass fits (a1 {a1:.3g} s, a2 {a2:.3g} s^2)")
    w0 = 1 / math.sqrt(a2)
    q = math.sqrt(a2) / a1
    model = (1 / c0) / (1 - a2 * w ** 2 + 1j * a1 * w)
    error = float(np.max(np.abs(model / h[keep] - 1)))
    return Fit(f0_hz=float(w0 / (2 * math.pi)), q=float(q), h0=complex(1 / c0), f3db_hz=float(top), points=int(keep.sum()),
               error=error)


def fit_file(path):
    freq, h = read_response(path)
    return two_pole(freq, h, str(path))
