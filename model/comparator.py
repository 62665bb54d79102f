import math

from model.parameters import polynomial


def trip(tap, offset):
    """The VH at which a slice on this tap flips."""
    return tap + polynomial(offset, tap)


def metastable_window(regeneration_tau, decision_time, overdrive, capture_time):
    """Half-width of the input band that is still undecided at capture. The StrongARM's outputs
    part as exp(t / tau), so an input that decides at decision_time from `overdrive` needs
    tau ln(overdrive / v) longer from v."""
    return overdrive * math.exp(-(capture_time - decision_time) / regeneration_tau)
