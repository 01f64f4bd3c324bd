"""Behavioural track-and-hold"""

import numpy as np

from . import effects


class TrackHold:
    """Held differential output of every sample, from parameters that the block runs give.

    values holds plain numbers and polynomial coefficients (highest power first):
    ron_p, ron_n against the side's level; injection_p, injection_n against the differential
    level a side; inverse_gain against the held output; static_cubic in 1/V^2; the rest are
    scalars in SI units.
    """

    def __init__(self, values):
        self.values = dict(values)

    def tracked(self, inp, inn, instants):
        values = self.values

        def constant(side):
            ron = np.poly1d(values[f"ron_{side}"])
            capacitance = values[f"track_capacitance_{side}"]
            return lambda level: effects.track_time_constant(
                ron(level), values["source_resistance"], values["bottom_resistance"], capacitance)

        return (effects.tracked(inp, instants, constant("p")),
                effects.tracked(inn, instants, constant("n")))

    def sampled(self, inp, inn, instants):
        side_p, side_n = self.tracked(inp, inn, instants)
        return self.injected(side_p - side_n)

    def injected(self, sampled):
        """Sampled differential value with the summing-node steps of PH1E opening."""
        values = self.values
        level = sampled / 2
        injection = effects.injection_error(
            np.polyval(values["injection_p"], level), np.polyval(values["injection_n"], level),
            values["summing_total_p"], values["summing_total_n"],
            values["sample_capacitance_p"], values["sample_capacitance_n"])
        return sampled + injection

    def hold(self, sampled):
        values = self.values
        target = effects.finite_gain(sampled, values["beta"], values["inverse_gain"])
        target = target + effects.static_cubic(sampled, values["static_cubic"])

        # settle from the equalized output of track
        held = np.array([effects.settled(0.0, level, values["hold_window"], values["slew_rate"],
                                         values["omega_unity"], values["phase_margin"])
                         for level in target])

        # convert the output common mode into the differential output
        common, rest = effects.common_mode(held, values["cm_constant"], values["cm_memory"],
                                           values["cm_squares"], values["cm_products"])
        return held + effects.common_to_differential(common, rest, values["cm_to_dm"])

    def noise_rms(self):
        return effects.total_noise(self.values["sampled_noise"], self.values["held_noise"])

    def held(self, inp, inn, instants, noise=False, seed=1):
        held = self.hold(self.sampled(inp, inn, np.asarray(instants, dtype=float)))
        if noise:
            held = effects.add_noise(held, self.noise_rms(), seed)
        return held
