import numpy as np

FRACTION_BITS = 24
MODULUS = 1 << FRACTION_BITS
STEP_BITS = 16
STEPS_BITS = 12
RATIO_BITS = 5 + FRACTION_BITS


def step_code(depth_ppm, ratio, steps):
    """Step register value for a triangle DEPTH_PPM deep at RATIO with STEPS steps each way."""
    if steps <= 0 or steps >= 1 << STEPS_BITS:
        raise ValueError(f"{steps} steps each way do not fit {STEPS_BITS} bits")
    code = int(round(depth_ppm * 1e-6 * ratio * MODULUS / steps))
    if not 0 <= code < 1 << STEP_BITS:
        raise ValueError(f"a step of {code} LSBs does not fit {STEP_BITS} bits")
    return code


class Spread:
    """Register state of the RTL's triangle, clocked one fbclk edge at a time."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.offset = 0
        self.position = 0
        self.active = False
        self.falling = False
        self.step_held = 0
        self.steps_held = 0

    def output(self, integer_part, fraction):
        """Integer part and fraction that the modulator sees before the next edge."""
        ratio = _ratio(integer_part, fraction)
        lowered = ratio - self.offset if ratio > self.offset else 0
        return lowered >> FRACTION_BITS, lowered & (MODULUS - 1)

    def clock(self, integer_part, fraction, step, steps, run=True, clear=False):
        """Apply one rising fbclk edge; return the (integer, fraction) the modulator took at it."""
        step = _field(step, STEP_BITS, "step")
        steps = _field(steps, STEPS_BITS, "steps")
        seen = self.output(integer_part, fraction)

        if clear:
            self.reset()
        elif not self.active or (self.falling and self.position == 0):
            self.falling = False
            if run and steps:
                self.active = True
                self.step_held = step
                self.steps_held = steps
                self.position = 1
                self.offset = step
            else:
                self.active = False
        elif not self.falling and self.position != self.steps_held:
            self.position += 1
            self.offset += self.step_held
        else:
            self.falling = True
            self.position -= 1
            self.offset -= self.step_held
        return seen


def profile(integer_part, fraction, step, steps, cycles):
    """Integer parts and fractions the modulator takes on CYCLES edges from reset, spread running."""
    modulator_input = Spread()
    integers = np.empty(int(cycles), dtype=np.int64)
    fractions = np.empty(int(cycles), dtype=np.int64)
    for index in range(int(cycles)):
        integers[index], fractions[index] = modulator_input.clock(integer_part, fraction, step, steps)
    return integers, fractions


def _ratio(integer_part, fraction):
    integer_part = _field(integer_part, 5, "integer part")
    fraction = _field(fraction, FRACTION_BITS, "fraction")
    return (integer_part << FRACTION_BITS) | fraction


def _field(value, bits, name):
    if int(value) != value or not 0 <= value < 1 << bits:
        raise ValueError(f"{name} {value!r} does not fit {bits} bits")
    return int(value)
