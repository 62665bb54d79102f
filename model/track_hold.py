import numpy as np

from model.parameters import polynomial


def held(vin, hold):
    """VH once the switch has opened: pedestal + gain VIN + curvature VIN^2 (hold = those three)."""
    return polynomial(hold, vin)


def input_for(vh, hold):
    """The DC input that holds VH: the root of hold(VIN) = VH nearest VH."""
    pedestal, gain, curvature = hold
    vh = np.asarray(vh, dtype=float)
    if curvature == 0:
        return (vh - pedestal) / gain
    # the root that tends to (VH - pedestal) / gain as the curvature vanishes
    disc = gain ** 2 + 4 * curvature * (vh - pedestal)
    if np.any(disc < 0):
        raise ValueError("the hold transfer does not reach this level")
    return 2 * (vh - pedestal) / (gain + np.sqrt(disc))


def tracked_sine(centre, amplitude, frequency, phases, levels, tau, steps=4096, periods=3):
    """VH tracking VIN = centre + amplitude sin(phase) through one pole whose time constant
    follows VH, dVH/dt = (VIN - VH) / tau(VH), read at `phases` in the periodic steady state.
    Each step solves the pole exactly for a straight input with tau frozen, so the step stays
    stable for any tau."""
    period = 1.0 / frequency
    if max(tau) > period / 20:
        raise ValueError(f"tracking time constant {max(tau):.3g} s is no small part of a period")
    h = period / steps
    theta = 2 * np.pi * np.arange(steps * periods + 1) / steps
    vin = centre + amplitude * np.sin(theta)
    vh = np.empty_like(vin)
    vh[0] = vin[0]
    for n in range(vin.size - 1):
        t = np.interp(vh[n], levels, tau)
        slope = (vin[n + 1] - vin[n]) / h
        decay = np.exp(-h / t) if t > 0 else 0.0
        vh[n + 1] = vin[n + 1] - t * slope + (vh[n] - vin[n] + t * slope) * decay
    last = vh[-steps - 1:]
    return np.interp(np.mod(phases, 2 * np.pi), theta[:steps + 1], last)
