"""Held samples of one channel: sampling instant, comparator firing and held value."""
import numpy as np

from measure import edges

READ_BEFORE_FIRE = 100e-12
GATE_SETTLE = 150e-12

# The read point must also clear the gate's own fall, which half_swing_falls takes as
# settled GATE_SETTLE after the crossing. Before that the switch may still track.
EARLIEST_FIRE = READ_BEFORE_FIRE + GATE_SETTLE


def channel_samples(time, gate, fire, holdp, holdn, vdd, start, stop, count):
    """Samples taken in [start, stop): instants, firing times and held values.

    The sampling instant is the gate's fall through half its swing, the firing time is
    the comparator clock's next rise through mid supply, and the held value is the
    differential hold voltage 100 ps before that firing. A firing less than
    EARLIEST_FIRE after its sample is an error.
    """
    instants = edges.half_swing_falls(time, gate, detect=vdd / 2, settle=GATE_SETTLE)
    instants = instants[(instants >= start) & (instants < stop)]
    if instants.size != count:
        raise edges.EdgeError(f"found {instants.size} samples where {count} were due")
    fired = edges.following(instants, edges.crossings(time, fire, vdd / 2, "rise"))
    gaps = fired - instants
    if np.any(~np.isfinite(fired)) or np.any(gaps > 0.5 * (stop - start) / count):
        raise edges.EdgeError("a comparator did not fire within half a period of its sample")
    early = np.nonzero(gaps < EARLIEST_FIRE)[0]
    if early.size:
        first = early[0]
        raise edges.EdgeError(f"the comparator fired {gaps[first] * 1e12:.0f} ps after the sample "
                              f"at {instants[first]:.4e} s, before the held value can be read")
    held = edges.value_at(time, np.asarray(holdp) - np.asarray(holdn), fired - READ_BEFORE_FIRE)
    return instants, fired, held
