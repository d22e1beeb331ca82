"""Step pacer for the transient decks"""
import math

# A tenth of the sine's cycle a step, 0.29 V on 1 fF, four phases, at a truncation-error
# tolerance (trtol) of 1
PHASES = 4
CYCLES_PER_STEP = 0.1
VOLTS = 0.29
FARADS = 1e-15
# Largest factor on the sine's amplitude, which keeps its charge below chgtol
GAIN = 3.0


def window(angle, half_width):
    """Smooth window, 1 where cos(angle) is near 1 and about 0 beyond half_width radians"""
    scale = 2 / (1 - math.cos(half_width))
    return f"(1 + tanh({scale:.6g} * ({angle} - {math.cos(half_width):.9f}))) / 2"


def span(start, stop, edge):
    """Smooth window in time, 1 from start to stop, with tanh edges of the given time constant"""
    return f"(tanh((time - {start:.9e}) / {edge:.3e}) - tanh((time - {stop:.9e}) / {edge:.3e})) / 2"


def sources(terms, step, trtol=1.0, chgtol=1e-15):
    """Sources that hold the step near the given one wherever any of the terms is near 1

    ngspice has no maximum step that varies in time, so the pacer works through the truncation
    error. Each phase drives a sine through a capacitor whose charge stays below chgtol, so its
    error tolerance is the fixed floor reltol * chgtol / step and the step it allows depends only
    on the sine's third derivative. Four phases keep the largest of those derivatives within 8%,
    so the step stays steady and few points are rejected. Breakpoints would not do, because
    ngspice restarts at a tenth of the step after each one. The step that a sine allows grows as
    the cube root of trtol over its third derivative, so a larger trtol takes a larger amplitude,
    up to GAIN, and the rest as a faster sine. The capacitors scale with the deck's chgtol, which
    sets the floor.
    """
    gain = min(trtol, GAIN)
    rate = 2 * math.pi * CYCLES_PER_STEP * (trtol / gain) ** (1 / 3) / step
    envelope = " * ".join(f"(1 - {term})" for term in terms)
    return ["* step pacer, no load on the circuit",
            f".func pacer_window() {{1 - {envelope}}}",
            *[f"bpacer{index} pacer{index} 0 V={{{VOLTS * gain:.4g} * pacer_window() * sin({rate:.9e} * time + "
              f"{math.pi * index / PHASES:.6f})}}" for index in range(PHASES)],
            *[f"cpacer{index} pacer{index} 0 {FARADS * chgtol / 1e-15:g}" for index in range(PHASES)]]
