"""Rectifier model: a Thevenin output characteristic and a loss budget.

While the IVC cells run, the doubler behaves as a source whose open-circuit
voltage grows linearly with the EMF and whose output resistance is set by the
coil's series resistance seen through the doubler:

    VRECT = k * EMF - V0 - ROUT * I

Its input power is the output power plus three losses: a fixed one (the IVC
drive and logic), one proportional to the load (the device drops), and one in
the square of the load (conduction through the series resistance):

    PIN = VRECT * I + P0 + VD * I + RLOSS * I**2
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls


@dataclass
class Rectifier:
    k: float
    v0: float
    rout: float
    p0: float
    vd: float
    rloss: float

    def vrect(self, emf, load):
        return self.k * emf - self.v0 - self.rout * load

    def pin(self, emf, load):
        return self.vrect(emf, load) * load + self.p0 + self.vd * load + self.rloss * load ** 2

    def efficiency(self, emf, load):
        return self.vrect(emf, load) * load / self.pin(emf, load)


def fit(points):
    """points: (emf, load, vrect, pin) from transistor runs with the IVC cells running."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 4 or len(points) < 4:
        raise ValueError("the fit needs at least four runs of (emf, load, vrect, pin)")
    if not np.all(np.isfinite(points)):
        raise ValueError("a run gave a value that is not a number")
    emf, load, vrect, pin = points.T

    characteristic = np.column_stack([emf, -np.ones_like(emf), -load])
    if np.linalg.matrix_rank(characteristic) < 3:
        raise ValueError("the runs lie on one line in EMF and load, so the fit is not determined")
    (k, v0, rout), *_ = np.linalg.lstsq(characteristic, vrect, rcond=None)

    # Each loss term is a physical power, so none may come out negative.
    losses = np.column_stack([np.ones_like(load), load, load ** 2])
    (p0, vd, rloss), _ = nnls(losses, pin - vrect * load)
    return Rectifier(k, v0, rout, p0, vd, rloss)
