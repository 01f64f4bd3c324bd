"""Held-sample records of the transistor runs"""

import os

import numpy as np

from .blocks import BlockError, frozen, measure

SEQUENCE_RECORD = measure.RECORD + ["ph1e", "ph2"]
SEQUENCE_SKIP = 2
COMMON_MODE_START = 3


def phase_delays(table):
    """Median delay of the PH1E fall and the PH2 rise after each CLK fall, and the hold window.

    The hold window runs from the PH2 rise to the read instant, READ_DELAY after the next CLK rise.
    """
    time = table["time"]
    falls = measure.edges(time, table["clk"], rising=False)
    rises = measure.edges(time, table["clk"], rising=True)
    sampling = measure.edges(time, table["ph1e"], rising=False)
    holding = measure.edges(time, table["ph2"], rising=True)
    ph1e, ph2, windows = [], [], []
    for fall in falls:
        after_sampling = sampling[(sampling > fall) & (sampling < fall + 5e-9)]
        after_holding = holding[(holding > fall) & (holding < fall + 5e-9)]
        next_rise = rises[rises > fall]
        if not after_sampling.size or not after_holding.size or not next_rise.size:
            continue
        ph1e.append(after_sampling[0] - fall)
        ph2.append(after_holding[0] - fall)
        windows.append(next_rise[0] + measure.READ_DELAY - after_holding[0])
    if len(windows) < 3:
        raise BlockError(f"sequence: {len(windows)} complete phase sets, need 3")
    return float(np.median(ph1e)), float(np.median(ph2)), float(np.median(windows))


def common_mode_fit(held, common, start=COMMON_MODE_START):
    """Fit the held common mode of the sequence (see effects.common_mode).

    Returns c, rho, the two square terms, the two product terms and the rms residual. The first
    START samples are left out, because the common mode is still leaving its initial state.
    """
    index = np.arange(max(start, 2), held.size)
    columns = [np.ones(index.size), common[index - 1], held[index] ** 2, held[index - 1] ** 2,
               held[index] * held[index - 1], held[index - 1] * held[index - 2]]
    matrix = np.column_stack(columns)
    if index.size < 2 * matrix.shape[1]:
        raise BlockError(f"sequence: {index.size} samples for {matrix.shape[1]} common-mode terms")
    solution = np.linalg.lstsq(matrix, common[index], rcond=None)[0]
    residual = float(np.std(common[index] - matrix @ solution))
    constant, memory = float(solution[0]), float(solution[1])
    if not 0 <= memory < 1:
        raise BlockError(f"sequence: common-mode memory {memory:.3f} is outside 0 to 1")
    return constant, memory, solution[2:4], solution[4:6], residual


def sequence_parameters(directory):
    path = os.path.join(directory, "sequence.txt")
    try:
        table = measure.read_table(path, SEQUENCE_RECORD)
        reads, held, sampled = measure.held_samples(table, 0)
    except measure.MeasureError as error:
        raise BlockError(f"sequence: {error}")
    held, sampled, reads = held[SEQUENCE_SKIP:], sampled[SEQUENCE_SKIP:], reads[SEQUENCE_SKIP:]
    common = measure.sample_at(table["time"], 0.5 * (table["outp"] + table["outn"]), reads)
    constant, memory, squares, products, residual = common_mode_fit(held, common)
    ph1e, ph2, window = phase_delays(table)
    return {"constant": constant, "memory": memory, "squares": squares, "products": products,
            "residual": residual,
            "ph1e_delay": ph1e, "ph2_delay": ph2, "window": window, "held": held, "sampled": sampled,
            "common": common}


def transistor_record(directory, skip, count):
    """CLK falls of every hold, and the input and held output of the sfdr record."""
    try:
        table = measure.read_table(os.path.join(directory, "sfdr.txt"), measure.RECORD)
        falls, _ = measure.used_holds(table, 0)
        _, held, _ = measure.held_samples(table, skip, count)
    except measure.MeasureError as error:
        raise BlockError(f"record: {error}")
    return table, falls, held


def read_loop(directory):
    """Differential loop gain of the frozen hold from its two injections."""
    try:
        return frozen.read_loop(os.path.join(directory, "loop_dm"))
    except measure.MeasureError as error:
        raise BlockError(f"hold: {error}")


def phase_margin(frequency, loop):
    try:
        return frozen.phase_margin(frequency, loop)
    except measure.MeasureError as error:
        raise BlockError(f"hold: {error}")
