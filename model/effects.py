"""Held-sample effects of the track-and-hold"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


# finite gain
def closed_loop_gain(a0, beta):
    """Flip-around gain with a finite OTA gain: 1 / (1 + 1/(A0 beta))."""
    return 1.0 / (1.0 + 1.0 / (a0 * beta))


def gain_error(a0, beta):
    return 1.0 - closed_loop_gain(a0, beta)


def summing_voltage(output, inverse_gain):
    """Summing-node voltage that holds OUTPUT: the integral of 1/A(v) dv from 0 to OUTPUT."""
    c2, c1, c0 = inverse_gain
    return c0 * output + c1 * output ** 2 / 2 + c2 * output ** 3 / 3


def finite_gain(sampled, beta, inverse_gain, iterations=4):
    """Held output from the sampled value: out + x(out)/beta = sampled, where x is the summing node."""
    output = np.array(sampled, dtype=float)
    for _ in range(iterations):
        output = sampled - summing_voltage(output, inverse_gain) / beta
    return output


# static third-order error beyond the OTA transfer
def static_cubic(sampled, cubic):
    """Held error c3 v^3 that the held DC levels of the whole circuit show beyond the other static effects."""
    return cubic * np.asarray(sampled, dtype=float) ** 3


def cubic_fit(sampled, residual, minimum=8):
    """Third-order coefficient of RESIDUAL against SAMPLED, fitted beside lower terms and memory.

    The offset, linear and square terms and the level held one sample before are fitted too, so
    that a gain error or the last sample's charge left in the residual does not lean on the cubic.
    The first sample only serves as the memory of the second. Returns the cubic and the rms left
    after the fit.
    """
    sampled = np.asarray(sampled, dtype=float)
    residual = np.asarray(residual, dtype=float)
    if sampled.size != residual.size or sampled.size < minimum + 1:
        raise ValueError(f"cubic fit: {sampled.size} levels and {residual.size} residuals, "
                         f"need {minimum + 1} of each")
    if not (np.all(np.isfinite(sampled)) and np.all(np.isfinite(residual))):
        raise ValueError("cubic fit: levels or residuals not finite")
    if np.ptp(sampled) <= 0:
        raise ValueError("cubic fit: the levels do not spread")
    now, last = sampled[1:], sampled[:-1]
    matrix = np.column_stack([np.ones(now.size), now, now ** 2, now ** 3, last])
    solution = np.linalg.lstsq(matrix, residual[1:], rcond=None)[0]
    left = residual[1:] - matrix @ solution
    return float(solution[3]), float(np.sqrt(np.mean(left ** 2)))


# slewing and linear settling
def slew_time(step, slew_rate, omega):
    """Time spent slewing before the loop settles linearly.

    A loop of bandwidth omega moves at most slew_rate / omega away from its target at the slew
    rate, so slewing covers the part of the step beyond that.
    """
    linear_range = slew_rate / omega
    return max(0.0, (abs(step) - linear_range) / slew_rate)


def two_pole_poles(omega_unity, phase_margin_deg):
    """Natural frequency and damping of a two-pole loop with unity-gain frequency omega_unity.

    The second pole sits at omega_unity tan(PM), so omega_n = sqrt(omega_unity p2) and
    zeta = sqrt(p2 / omega_unity) / 2.
    """
    second = omega_unity * math.tan(math.radians(phase_margin_deg))
    return math.sqrt(omega_unity * second), 0.5 * math.sqrt(second / omega_unity)


def step_error(time, omega_n, zeta):
    """Fraction of a step still missing at TIME for a two-pole closed loop."""
    if time <= 0:
        return 1.0
    if zeta < 1.0:
        damped = omega_n * math.sqrt(1 - zeta ** 2)
        return math.exp(-zeta * omega_n * time) * (
            math.cos(damped * time) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * time))
    if zeta == 1.0:
        return math.exp(-omega_n * time) * (1 + omega_n * time)
    root = math.sqrt(zeta ** 2 - 1)
    fast, slow = -omega_n * (zeta + root), -omega_n * (zeta - root)
    return (fast * math.exp(slow * time) - slow * math.exp(fast * time)) / (fast - slow)


def settled(start, target, window, slew_rate, omega_unity, phase_margin_deg):
    """Output after WINDOW: slewing first, then two-pole settling of what is left."""
    omega_n, zeta = two_pole_poles(omega_unity, phase_margin_deg)
    step = target - start
    slewing = slew_time(step, slew_rate, omega_unity)
    remaining = math.copysign(min(abs(step), slew_rate / omega_unity), step)
    return target - remaining * step_error(window - slewing, omega_n, zeta)


# input switch on-resistance acting with Cs
def track_time_constant(ron, source_resistance, bottom_resistance, capacitance):
    """Tracking time constant of one side: (Rsource + Ron + Rbottom/2) C."""
    return (source_resistance + ron + bottom_resistance / 2) * capacitance


def tracked(signal, instants, time_constant):
    """Bottom-plate value at each instant: the input lagged by its own time constant v(t - tau(v))."""
    level = signal(instants)
    return signal(instants - time_constant(level))


# charge injection
def injection_error(step_p, step_n, total_p, total_n, sample_p, sample_n):
    """Held differential error from the summing-node steps left when PH1E opens.

    A summing-node step dx on a node of total capacitance Ct moves the held output by
    -dx Ct / Cs.
    """
    return -(step_p * total_p / sample_p - step_n * total_n / sample_n)


# output common mode and its conversion into the differential output
def common_mode(held, constant, memory, squares, products):
    """Held output common mode, from the held differential values v.

    cm[n] = c + rho cm[n-1] + b0 v[n]^2 + b1 v[n-1]^2 + d0 v[n] v[n-1] + d1 v[n-1] v[n-2]
    The products carry the part of the last held value that track leaves on the outputs.
    """
    held = np.asarray(held, dtype=float)
    rest = constant / (1.0 - memory)
    padded = np.concatenate([np.zeros(2), held])
    result = np.empty_like(held)
    level = rest
    for index in range(held.size):
        now, last, before = padded[index + 2], padded[index + 1], padded[index]
        level = (constant + memory * level + squares[0] * now ** 2 + squares[1] * last ** 2
                 + products[0] * now * last + products[1] * last * before)
        result[index] = level
    return result, rest


def common_to_differential(common, rest, ratio):
    return ratio * (np.asarray(common) - rest)


# noise
def sampled_noise(temperature_c, beta, cs):
    """Differential input-referred kT/C noise of the flip-around, sqrt(2kT/(beta Cs))."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / (beta * cs))


def total_noise(sampled, held):
    return math.sqrt(sampled ** 2 + held ** 2)


def add_noise(samples, rms, seed):
    generator = np.random.default_rng(seed)
    return np.asarray(samples) + rms * generator.standard_normal(len(samples))
