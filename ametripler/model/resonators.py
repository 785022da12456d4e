# Coupled resonator loss
import math

from .inductor import ModelError, REFERENCE_HZ, figures
from .neumann import GeometryError, coupling


def link_efficiency(k, q_first, q_second):
    """Largest power ratio through two coupled resonators, both sides conjugate matched.

    With x = k sqrt(Q1 Q2) this is x^2 / (1 + sqrt(1 + x^2))^2, the maximum available gain of
    the reciprocal two-port that the resonators form at their common resonance.
    """
    for name, value in (("Q of the first winding", q_first), ("Q of the second winding", q_second)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be a positive number, got {value!r}")
    if not isinstance(k, (int, float)) or not math.isfinite(k) or abs(k) >= 1:
        raise ModelError(f"k must be a number between -1 and 1, got {k!r}")
    product = k * k * q_first * q_second
    return product / (1 + math.sqrt(1 + product)) ** 2


def loss_db(efficiency):
    if not 0 < efficiency <= 1:
        raise ModelError(f"a passive link passes between 0 and 1 of the power, got {efficiency!r}")
    return -10 * math.log10(efficiency)


def transformer_figures(record, frequency=REFERENCE_HZ):
    """k, the windings' model L and Q, and the coupled-resonator loss of a transformer cell."""
    if not isinstance(record, dict) or "windings" not in record:
        raise GeometryError("the record holds no windings")
    windings = sorted(record["windings"], key=lambda winding: str(winding.get("name")))
    found = coupling(windings)
    models = []
    for winding in windings:
        model = figures(winding["pcell"], winding["w_um"], winding["s_um"], winding["d_um"],
                        winding["nr_r"], frequency)
        models.append(model)
    q_first, q_second = (model["q"] for model in models)
    efficiency = link_efficiency(found["k"], q_first, q_second)
    return {
        "cell": record.get("cell", "?"),
        "arrangement": record.get("arrangement", "?"),
        "frequency_hz": frequency,
        "k": found["k"],
        "l_ph": [model["l_ph"] for model in models],
        "q": [q_first, q_second],
        "kq": abs(found["k"]) * math.sqrt(q_first * q_second),
        "efficiency": efficiency,
        "loss_db": loss_db(efficiency),
    }
