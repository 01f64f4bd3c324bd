"""Track-and-hold sizing"""

import argparse
import csv
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dsr import equations as eq
from dsr.lut import MODELS
from dsr.tables import TableError, load

SEEDS = Path(__file__).with_name("seeds.toml")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
GRID = 0.01
SWITCHES = ("Mswitch", "Mbottom", "Mcm")
FINGER_MAX = 10.0
TOLERANCE = 1e-4


class SizingError(RuntimeError):
    pass


@dataclass
class Sized:
    """One transistor at its bias, totals for its whole width."""
    name: str
    cell: str
    kind: str
    L: float
    width: float
    current: float = 0.0
    vgs: float = 0.0
    vds: float = 0.0
    vsb: float = 0.0
    gm: float = 0.0
    gmbs: float = 0.0
    gds: float = 0.0
    vdsat: float = 0.0
    cgg: float = 0.0
    cdd: float = 0.0
    css: float = 0.0
    reason: str = ""
    fingers: int = 0


@dataclass
class Capacitor:
    name: str
    cell: str
    value: float
    reason: str
    count: int = 1
    side: float = field(init=False)

    def __post_init__(self):
        self.side = round(eq.mim_square_side(self.value) / GRID) * GRID


def load_seeds(path=SEEDS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"seed file {path} not found")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def table_for(tables, name, device):
    kind = device["kind"]
    if kind not in tables:
        raise SizingError(f"{name}: no look-up table for {kind}; rebuild it with 'make lut'")
    return tables[kind]


def biased(table, name, device, current, vgs, vds, vsb, reason=""):
    point = table.point(device["L"], vgs, vds, vsb)
    if point["id"] <= 0:
        raise SizingError(f"{name}: no drain current at vgs {vgs:.3f} V")
    width = current / point["id"]
    return Sized(name, device["cell"], table.kind, device["L"], width, current, vgs, vds, vsb,
                 gm=point["gm"] * width, gmbs=point["gmbs"] * width, gds=point["gds"] * width,
                 vdsat=point["vdsat"], cgg=point["cgg"] * width, cdd=point["cdd"] * width,
                 css=point["css"] * width, reason=reason, fingers=device.get("nf", 0))


def size_at_vdsat(table, name, device, current):
    vgs = table.vgs_for(device["L"], device["vds"], device["vsb"], vdsat=device["vdsat"])
    sized = biased(table, name, device, current, vgs, device["vds"], device["vsb"])
    sized.reason = f"{current * 1e6:.0f} uA at vdsat {sized.vdsat:.3f} V"
    return sized


def size_for_gm(table, name, device, current, gm_target, vdsat_min):
    """Reach gm_target at the device's current, with vdsat between vdsat_min and its seed."""
    L, vds, vsb = device["L"], device["vds"], device["vsb"]

    # Take the ceiling vdsat when it already gives enough gm
    vgs = table.vgs_for(L, vds, vsb, vdsat=device["vdsat"])
    ceiling = biased(table, name, device, current, vgs, vds, vsb)
    if ceiling.gm >= gm_target:
        ceiling.reason = (f"gm {ceiling.gm * 1e3:.2f} mS (needs {gm_target * 1e3:.2f}) "
                          f"at vdsat {ceiling.vdsat:.3f} V")
        return ceiling

    # Otherwise aim at the gm/Id the target needs
    try:
        vgs = table.vgs_for(L, vds, vsb, gm_id=gm_target / current)
        sized = biased(table, name, device, current, vgs, vds, vsb)
    except TableError:
        sized = None
    if sized is not None and sized.vdsat >= vdsat_min:
        sized.reason = (f"gm {sized.gm * 1e3:.2f} mS at gm/Id {sized.gm / current:.1f}, "
                        f"vdsat {sized.vdsat:.3f} V")
        return sized

    # Raise the current when the gm/Id would need vdsat below its floor
    vgs = table.vgs_for(L, vds, vsb, vdsat=vdsat_min)
    unit = biased(table, name, device, 1.0, vgs, vds, vsb)
    raised = gm_target / unit.gm
    sized = biased(table, name, device, raised, vgs, vds, vsb)
    sized.reason = (f"gm {sized.gm * 1e3:.2f} mS at vdsat {sized.vdsat:.3f} V, "
                    f"current raised to {raised * 1e6:.0f} uA")
    return sized


def summing_top(samp):
    """Highest source level of the bottom-plate switches at the slow corner."""
    return samp["vcmx_slow"] + samp["vcmx_span"]


def ron_per_um(table, L, vgs, vsb):
    return 1.0 / table.value("gds", L, vgs, 0.0, vsb)


def size_switch(table, name, device, vgs, vsb, resistance, why, slow=None):
    """Width for a resistance read from the slow table where one is given, loads from the typical one."""
    width = ron_per_um(slow or table, device["L"], vgs, vsb) / resistance
    point = table.point(device["L"], vgs, 0.0, vsb)
    return Sized(name, device["cell"], table.kind, device["L"], width, 0.0, vgs, 0.0, vsb,
                 gds=point["gds"] * width, vdsat=point["vdsat"], cgg=point["cgg"] * width,
                 cdd=point["cdd"] * width, css=point["css"] * width,
                 reason=f"{resistance:.1f} ohm at the slow corner ({why})",
                 fingers=device.get("nf", 0))


def vgs_at_current(table, L, vds, vsb, density):
    """Gate voltage that draws DENSITY (A per um of width) on the rising part of the id curve."""
    current = table.curve("id", L, vds, vsb)
    top = int(np.argmax(current))
    start = top
    while start > 0 and current[start - 1] < current[start]:
        start -= 1
    rising = current[start:top + 1]
    if not rising[0] <= density <= rising[-1]:
        raise TableError(f"{table.kind}: {density * 1e6:.3g} uA/um out of reach at L {L:g} um, "
                         f"vds {vds:g} V, vsb {vsb:g} V")
    return float(np.interp(density, rising, table.vgs[start:top + 1]))


def tail_headroom(table, L, density, vds, vdd, common_mode):
    """Source-drain voltage left for the tail above an input pair whose well is on VDD.

    The pair's sources sit one VSG above its gates, and its body bias is that same headroom,
    so the VSG and the headroom are solved together. Returns the headroom and the VSG.
    """
    vsg = vgs_at_current(table, L, vds, 0.0, density)
    for _ in range(100):
        room = vdd - common_mode - vsg
        vsb = min(max(room, 0.0), float(table.vsb[-1]))
        settled = vgs_at_current(table, L, vds, vsb, density)
        if abs(settled - vsg) < 1e-7:
            return vdd - common_mode - settled, settled
        vsg = settled
    raise SizingError("input pair VSG and tail headroom did not settle")


def off_capacitance(table, L, width, vsb):
    return table.value("cdd", L, 0.0, 0.0, vsb) * width


def solve(seeds, tables, slow_tables):
    conv, currents, ota, hold = seeds["converter"], seeds["currents"], seeds["ota"], seeds["hold"]
    noise, samp, cmfb, devices = seeds["noise"], seeds["sampling"], seeds["cmfb"], seeds["devices"]
    table = {name: table_for(tables, name, device) for name, device in devices.items()}
    slow = {name: table_for(slow_tables, name, devices[name]) for name in SWITCHES}

    # Fix the capacitors and the converter figures
    unit = eq.mim_capacitance(samp["unit_side"], samp["unit_side"])
    cs = samp["units"] * unit
    cc = ota["cc"]
    cload = ota["cload"]
    cboot = eq.mim_capacitance(samp["boot_side"], samp["boot_side"])
    lsb = eq.lsb(conv["full_scale"], conv["bits"])
    gain = eq.closed_loop_gain(cs, 0.0)
    temp_noise = eq.kelvin(conv["noise_temp"])
    vdd, vdd_min = conv["vdd"], conv["vdd_min"]
    first, second = currents["first_stage"], currents["second_stage"]

    # Start from guessed parasitics
    cp = 0.15 * cs
    c1 = 0.15e-12
    cl = samp["load"] + cload + cmfb["sense"] + 0.2 * cs
    eta = 0.5
    boost = 0.9
    previous = None

    for iteration in range(1, 51):
        beta = eq.feedback_factor(cs, cp)
        tau_u = eq.time_constant(beta, ota["gbw"])
        omega0 = 1.0 / tau_u

        # Set gm1 by speed or eq. (20), whichever is larger
        gm1_speed = 2 * math.pi * ota["gbw"] * cc
        gm1_noise = eq.gm_min(temp_noise, ota["chi"], tau_u, eta, lsb, gain)
        gm1 = max(gm1_speed, gm1_noise)

        # Size the first stage
        minput = size_for_gm(table["Minput"], "Minput", devices["Minput"], first, gm1,
                             ota["vdsat_min"])
        branch = minput.current
        mtail = size_at_vdsat(table["Mtail"], "Mtail", devices["Mtail"], 2 * branch)
        mpcasc = size_at_vdsat(table["Mpcasc"], "Mpcasc", devices["Mpcasc"], branch)
        mncasc = size_at_vdsat(table["Mncasc"], "Mncasc", devices["Mncasc"], branch)
        mload = size_at_vdsat(table["Mload"], "Mload", devices["Mload"], branch)
        eta = mload.gm / minput.gm

        # Size the second stage for the phase margin
        effective = cl + c1 + cl * c1 / cc
        gm2_target = eq.second_pole_ratio(ota["pm_typical"]) * omega0 * effective
        mdrive = size_for_gm(table["Mdrive"], "Mdrive", devices["Mdrive"], second, gm2_target,
                             ota["vdsat_min"])
        msource = size_at_vdsat(table["Msource"], "Msource", devices["Msource"], mdrive.current)

        # Place the nulling resistance at a multiple of 1/gm2
        null = devices["Mnull"]
        rz = ota["rz_gm2"] / mdrive.gm
        mnull = size_switch(table["Mnull"], "Mnull", null, null["vgs"], null["vsb"], rz, "")
        mnull.reason = (f"triode {rz:.0f} ohm = {ota['rz_gm2']:.2f}/gm2 "
                        f"at vgs {null['vgs']:.2f} V")

        # Take the switch targets from eqs. (5) to (8)
        alpha = ota["alpha"]
        r_ua = eq.r_ua(alpha, tau_u, cs)
        r_us = eq.r_us(r_ua, cs, cs)
        r_is = eq.r_is(alpha, tau_u, r_us, cs, cs + cp)
        r_os = eq.r_os_two_stage(alpha, tau_u, eq.beta_c(cc, c1), mdrive.gm, cl, cc)

        # Size the switches from the slow tables, each at the top of its source range
        boot_slow = boost * vdd_min
        r_switch = min(r_ua, r_us, samp["input_switch"])
        why = "eq. (7)" if r_switch < samp["input_switch"] else "tracking budget"
        mswitch = size_switch(table["Mswitch"], "Mswitch", devices["Mswitch"], boot_slow,
                              samp["input_top"], r_switch, why, slow["Mswitch"])
        r_bottom = min(r_is, samp["bottom_switch"])
        why = "eq. (5)" if r_bottom < samp["bottom_switch"] else "tracking budget"
        top = summing_top(samp)
        mbottom = size_switch(table["Mbottom"], "Mbottom", devices["Mbottom"], vdd_min - top, top,
                              r_bottom, why, slow["Mbottom"])
        mcm = size_switch(table["Mcm"], "Mcm", devices["Mcm"], vdd_min - top, top,
                          samp["cm_switch"], "common-mode level only", slow["Mcm"])

        # Share the bootstrap charge with the switch gate
        gate = mswitch.cgg * (1 + samp["boot_overhead"])
        boost = cboot / (cboot + gate)

        # Update the parasitics on XP and on the outputs
        cp_new = (minput.cgg
                  + off_capacitance(table["Mbottom"], mbottom.L, mbottom.width, samp["vcmx"])
                  + off_capacitance(table["Mcm"], mcm.L, mcm.width, samp["vcmx"]) + samp["xp_wire"])
        beta_new = eq.feedback_factor(cs, cp_new)
        flip = table["Mswitch"].point(mswitch.L, boost * vdd, 0.0, vdd / 2)
        cl_new = (samp["load"] + cload + cmfb["sense"] + (1 - beta_new) * cs + mdrive.cdd + msource.cdd
                  + (flip["cdd"] + flip["css"]) * mswitch.width
                  + off_capacitance(table["Mswitch"], mswitch.L, mswitch.width, vdd / 2)
                  + samp["out_wire"])
        # Take half the nulling device's gate, because its well and source sit on the first-stage output
        c1_new = mdrive.cgg + mpcasc.cdd + mncasc.cdd + mnull.cgg / 2

        widths = [device.width for device in (minput, mtail, mpcasc, mncasc, mload, mdrive, msource,
                                    mnull, mswitch, mbottom, mcm)]
        state = [beta_new, cl_new, c1_new, boost] + widths
        cp, cl, c1 = cp_new, cl_new, c1_new
        if previous and all(abs(a - b) <= TOLERANCE * abs(b) for a, b in zip(state, previous)):
            break
        previous = state
    else:
        raise SizingError("parasitic loop did not settle in 50 iterations")

    return dict(
        iterations=iteration, cs=cs, unit=unit, cc=cc, cload=cload, cp=cp, cl=cl, c1=c1, lsb=lsb, gain=gain,
        beta=eq.feedback_factor(cs, cp), tau_u=tau_u, gm1=gm1, gm1_speed=gm1_speed,
        gm1_noise=gm1_noise, gm2_target=gm2_target, eta=eta, rz=rz,
        r_ua=r_ua, r_us=r_us, r_is=r_is, r_os=r_os, cboot=cboot, boost=boost,
        devices=dict(Mtail=mtail, Minput=minput, Mpcasc=mpcasc, Mncasc=mncasc, Mload=mload,
                     Mdrive=mdrive, Msource=msource, Mnull=mnull, Mswitch=mswitch,
                     Mbottom=mbottom, Mcm=mcm),
        table_of=tables, slow_of=slow)


def figures(seeds, result, slow_cold):
    """Gain, noise, settling and switch figures of a solved sizing.

    SLOW_COLD holds the ss -40 C tables, where the tail headroom is checked.
    """
    conv, ota, hold, noise, samp = (seeds[k] for k in ("converter", "ota", "hold", "noise", "sampling"))
    devices = result["devices"]
    beta, cs, cc, cl, c1 = (result[k] for k in ("beta", "cs", "cc", "cl", "c1"))
    temp_noise = eq.kelvin(conv["noise_temp"])
    out = {}

    # Estimate the DC gain of both stages
    up = (devices["Mpcasc"].gm + devices["Mpcasc"].gmbs) / devices["Mpcasc"].gds / devices["Minput"].gds
    down = (devices["Mncasc"].gm + devices["Mncasc"].gmbs) / devices["Mncasc"].gds / devices["Mload"].gds
    first = devices["Minput"].gm * up * down / (up + down)
    second = devices["Mdrive"].gm / (devices["Mdrive"].gds + devices["Msource"].gds)
    out["a0"] = first * second
    out["a0_first"], out["a0_second"] = first, second
    out["a0_min"] = eq.a0_min_bits(conv["bits"], beta)

    # Report the noise bound of eq. (18)
    out["s_op_max"] = eq.s_op_max(ota["chi"], result["tau_u"], result["lsb"], result["gain"])
    out["s_op"] = eq.s_op(temp_noise, devices["Minput"].gm, result["eta"])
    out["gm_min"] = eq.gm_min(temp_noise, ota["chi"], result["tau_u"], result["eta"],
                              result["lsb"], result["gain"])

    # Integrate the noise at 85 C
    out["vn_sampled"] = eq.sampled_noise(temp_noise, beta, cs)
    out["vn_ota"] = eq.ota_noise(temp_noise, ota["gamma"], result["eta"], beta, cc)
    out["eta2"] = devices["Msource"].gm / devices["Mdrive"].gm
    out["vn_second"] = eq.output_stage_noise(temp_noise, ota["gamma"], out["eta2"], c1, cc, cl)
    out["vn_null"] = eq.nulling_noise(temp_noise, result["rz"], devices["Mdrive"].gm, cl)
    out["vn_total"] = eq.total_noise(out["vn_sampled"], out["vn_ota"], out["vn_second"],
                                     out["vn_null"], noise["other"])

    # Slew either stage
    tail = devices["Mtail"].current
    rate_first = tail / cc
    rate_second = devices["Msource"].current / (cl + cc)
    out["slew_rate"] = min(rate_first, rate_second)
    out["slew_time"] = eq.slew_time(hold["slew_step"], 1.0, 1.0 / out["slew_rate"])

    # Estimate two-pole settling, typical from the sized second pole, slow at the budget margin
    gbw = devices["Minput"].gm / (2 * math.pi * cc)
    omega0 = 2 * math.pi * beta * gbw
    p2 = eq.second_pole(devices["Mdrive"].gm, cl, c1, cc)
    out["gbw"] = gbw
    out["beta_gbw"] = beta * gbw
    out["pm"] = eq.phase_margin(p2 / omega0)
    out["n_typical"] = eq.settling_time_constants(min(out["pm"], 90.0), hold["step"], hold["error"])
    out["t_typical"] = out["n_typical"] / omega0 + out["slew_time"]
    slow_slew = out["slew_time"] / ota["gbw_slow_ratio"]
    out["beta_gbw_slow"] = beta * gbw * ota["gbw_slow_ratio"]
    out["n_slow"] = eq.settling_time_constants(ota["pm_slow"], hold["step"], hold["error"])
    out["t_slow"] = out["n_slow"] / (2 * math.pi * out["beta_gbw_slow"]) + slow_slew
    out["beta_gbw_required"] = max(hold["beta_gbw_floor"],
                                   eq.required_beta_gbw(hold["window"], ota["pm_slow"],
                                                        hold["step"], hold["error"], slow_slew))

    # Check the switches and the tracking pole
    vdd, vdd_min = conv["vdd"], conv["vdd_min"]
    tt = result["table_of"][devices["Mswitch"].kind]
    slow = result["slow_of"]
    sw, bottom = devices["Mswitch"], devices["Mbottom"]
    boost, top = result["boost"], summing_top(samp)
    out["r_in_typ"] = ron_per_um(tt, sw.L, boost * vdd, samp["input_top"]) / sw.width
    out["r_in_slow"] = ron_per_um(slow["Mswitch"], sw.L, boost * vdd_min, samp["input_top"]) / sw.width
    out["r_bottom_typ"] = ron_per_um(tt, bottom.L, vdd - samp["vcmx"], samp["vcmx"]) / bottom.width
    out["r_bottom_slow"] = ron_per_um(slow["Mbottom"], bottom.L, vdd_min - top, top) / bottom.width
    tau_track = (samp["source"] + out["r_in_slow"]) * cs + out["r_bottom_slow"] * (cs + result["cp"])
    out["tracking_pole"] = 1.0 / (2 * math.pi * tau_track)

    # Check the tail headroom at ss -40 C, low supply, top of the hold input range
    mtail, minput = devices["Mtail"], devices["Minput"]
    out["tail_cm"] = ota["hold_cm_slow_cold"] + ota["hold_range"]
    slow_input = table_for(slow_cold, "Minput", seeds["devices"]["Minput"])
    if (slow_input.corner, slow_input.temp) != ("ss", -40.0):
        raise SizingError(f"tail headroom needs ss -40 C tables, not {slow_input.corner} "
                          f"{slow_input.temp:g} C")
    out["tail_room"], out["tail_vsg"] = tail_headroom(
        slow_input, minput.L, minput.current / minput.width, minput.vds, vdd_min, out["tail_cm"])
    slow_tail = table_for(slow_cold, "Mtail", seeds["devices"]["Mtail"])
    vgs = vgs_at_current(slow_tail, mtail.L, mtail.vds, 0.0, mtail.current / mtail.width)
    out["tail_vdsat"] = slow_tail.value("vdsat", mtail.L, vgs, mtail.vds, 0.0)
    out["power"] = vdd * 2 * (devices["Minput"].current + devices["Mdrive"].current)

    checks = [
        ("noise", out["vn_total"] <= noise["limit"], True,
         f"{out['vn_total'] * 1e6:.1f} uV rms against {noise['limit'] * 1e6:.0f} uV"),
        ("settling", out["t_slow"] <= hold["window"]
         and out["beta_gbw_slow"] >= out["beta_gbw_required"], True,
         f"{out['t_slow'] * 1e9:.1f} ns at the slow corner against {hold['window'] * 1e9:.1f} ns"),
        ("gain", out["a0"] >= out["a0_min"], True,
         f"{db(out['a0']):.1f} dB against A0,min {db(out['a0_min']):.1f} dB"),
        ("slewing", out["slew_time"] <= hold["slew_time_max"], True,
         f"{out['slew_time'] * 1e9:.2f} ns for {hold['slew_step']} V"),
        ("gain target", db(out["a0"]) >= hold["a0_target_db"], False,
         f"{db(out['a0']):.1f} dB against {hold['a0_target_db']:.0f} dB"),
        ("phase margin", out["pm"] >= ota["pm_typical"], False,
         f"{out['pm']:.1f} degrees two-pole estimate against {ota['pm_typical']:.0f}"),
        ("feedback factor", beta >= 0.8, False, f"{beta:.3f} against 0.8"),
        ("tracking pole", out["tracking_pole"] >= samp["tracking_pole_min"], False,
         f"{out['tracking_pole'] / 1e9:.2f} GHz against {samp['tracking_pole_min'] / 1e9:.1f} GHz"),
        ("noise target", out["vn_total"] <= noise["target"], False,
         f"{out['vn_total'] * 1e6:.1f} uV against {noise['target'] * 1e6:.0f} uV"),
        ("tail headroom", out["tail_room"] >= out["tail_vdsat"] + ota["margin"], False,
         f"{out['tail_room']:.3f} V at {vdd_min} V, ss -40 C, hold CM {out['tail_cm']:.3f} V "
         f"against {out['tail_vdsat'] + ota['margin']:.3f} V"),
    ]
    out["checks"] = checks
    return out


def db(value):
    return 20 * math.log10(value)


def layout(width, fingers=0):
    """Total width on the 0.01 um grid, in the seeded fingers or in fingers of 10 um or less."""
    if fingers:
        finger = max(GRID, round(width / fingers / GRID) * GRID)
        return round(fingers * finger, 2), fingers
    fingers = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    finger = max(GRID, round(width / fingers / GRID) * GRID)
    if finger > FINGER_MAX:
        fingers += 1
        finger = round(width / fingers / GRID) * GRID
    return round(fingers * finger, 2), fingers


def rows(seeds, result):
    devices = result["devices"]
    samp, cmfb = seeds["sampling"], seeds["cmfb"]
    table = []

    def transistor(sized, name):
        width, fingers = layout(sized.width, sized.fingers)
        table.append((sized.cell, name, MODELS[sized.kind], f"{width:.2f}", f"{sized.L:.2f}",
                      fingers, 1, sized.reason))

    def capacitor(cap):
        table.append((cap.cell, cap.name, MIM_MODEL, f"{cap.side:.2f}", f"{cap.side:.2f}", 1,
                      cap.count, cap.reason))

    # List the OTA, both sides alike
    transistor(devices["Mtail"], "Mtail")
    for base in ("Minput", "Mpcasc", "Mncasc", "Mload", "Mdrive", "Msource", "Mnull"):
        for side in ("p", "n"):
            transistor(devices[base], f"{base}_{side}")
    miller = Capacitor("Cmiller", "hh_ota", result["cc"], "")
    for side in ("p", "n"):
        capacitor(Capacitor(f"Cmiller_{side}", "hh_ota", result["cc"],
                            f"Cc {eq.mim_capacitance(miller.side, miller.side) * 1e12:.2f} pF"))
    for side in ("p", "n"):
        capacitor(Capacitor(f"Cload_{side}", "hh_ota", result["cload"],
                            f"{result['cload'] * 1e12:.2f} pF of the {result['cl'] * 1e12:.2f} pF "
                            f"output load, sets the output-stage noise"))

    # List the switch, the sampling network and the CMFB
    transistor(devices["Mswitch"], "Mswitch")
    boot = Capacitor("Cboot", "hh_bootsw", result["cboot"], "")
    boot.side = samp["boot_side"]
    boot.reason = (f"{result['cboot'] * 1e15:.0f} fF gives {result['boost']:.2f} of VDD "
                   f"on the gate")
    capacitor(boot)
    transistor(devices["Mbottom"], "Mbottom")
    for side in ("p", "n"):
        transistor(devices["Mcm"], f"Mcm_{side}")
    for side in ("p", "n"):
        for index in range(1, samp["units"] + 1):
            unit = Capacitor(f"Cs_{side}{index}", "hh_sampnet", result["unit"], "")
            unit.side = samp["unit_side"]
            unit.reason = (f"unit {result['unit'] * 1e15:.0f} fF, Cs {result['cs'] * 1e12:.3f} pF a side")
            capacitor(unit)
    for name, value in (("Csense", cmfb["sense"]), ("Crefresh", cmfb["refresh"])):
        for side in ("p", "n"):
            cap = Capacitor(f"{name}_{side}", "hh_cmfb", value, "")
            cap.reason = f"{eq.mim_capacitance(cap.side, cap.side) * 1e15:.0f} fF"
            capacitor(cap)
    return table


def write_csv(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("cell", "device", "model", "W", "L", "nf", "m", "reason"))
        writer.writerows(table)


def summary_text(seeds, result, out, corner, slow_corner):
    devices = result["devices"]
    samp = seeds["sampling"]
    lines = [
        f"hastyhold sizing from the {corner} tables",
        "",
        f"{'quantity':<34}{'value':>14}",
        f"{'iterations of the parasitic loop':<34}{result['iterations']:>14d}",
        f"{'Cs a side':<34}{result['cs'] * 1e12:>11.3f} pF",
        f"{'Cp on XP':<34}{result['cp'] * 1e15:>11.1f} fF",
        f"{'beta':<34}{result['beta']:>14.3f}",
        f"{'output capacitor a side':<34}{result['cload'] * 1e12:>11.3f} pF",
        f"{'load a side (hold)':<34}{result['cl'] * 1e12:>11.3f} pF",
        f"{'first-stage output C':<34}{result['c1'] * 1e15:>11.1f} fF",
        f"{'tau_u':<34}{result['tau_u'] * 1e9:>11.3f} ns",
        f"{'first-stage current a side':<34}{devices['Minput'].current * 1e6:>11.1f} uA",
        f"{'second-stage current a side':<34}{devices['Mdrive'].current * 1e6:>11.1f} uA",
        f"{'A0,min eq. (13)':<34}{out['a0_min']:>14.0f} ({db(out['a0_min']):.1f} dB)",
        f"{'A0 estimate':<34}{db(out['a0']):>11.1f} dB",
        f"{'S_op,max eq. (18)':<34}{math.sqrt(out['s_op_max']) * 1e9:>8.1f} nV/rtHz",
        f"{'S_op eq. (19) of the sizing':<34}{math.sqrt(out['s_op']) * 1e9:>8.1f} nV/rtHz",
        f"{'gm,min eq. (20)':<34}{out['gm_min'] * 1e6:>11.1f} uS",
        f"{'gm1 for GBW':<34}{result['gm1_speed'] * 1e3:>11.3f} mS",
        f"{'gm1 sized':<34}{devices['Minput'].gm * 1e3:>11.3f} mS",
        f"{'gm2 needed / sized':<34}{result['gm2_target'] * 1e3:>6.2f} / {devices['Mdrive'].gm * 1e3:.2f} mS",
        f"{'eta (load over input gm)':<34}{result['eta']:>14.3f}",
        f"{'GBW':<34}{out['gbw'] / 1e6:>10.1f} MHz",
        f"{'beta x GBW typical':<34}{out['beta_gbw'] / 1e6:>10.1f} MHz",
        f"{'phase margin (two-pole estimate)':<34}{out['pm']:>10.1f} deg",
        f"{'sampled noise 2kT/(beta Cs)':<34}{out['vn_sampled'] * 1e6:>11.1f} uV",
        f"{'OTA first stage':<34}{out['vn_ota'] * 1e6:>11.1f} uV",
        f"{'OTA second stage':<34}{out['vn_second'] * 1e6:>11.1f} uV",
        f"{'nulling resistor':<34}{out['vn_null'] * 1e6:>11.1f} uV",
        f"{'switches and references':<34}{seeds['noise']['other'] * 1e6:>11.1f} uV",
        f"{'total input-referred noise':<34}{out['vn_total'] * 1e6:>11.1f} uV",
        f"{'slew time':<34}{out['slew_time'] * 1e9:>11.2f} ns",
        f"{'settling typical':<34}{out['t_typical'] * 1e9:>11.2f} ns ({out['n_typical']:.2f} tau)",
        f"{'settling slow':<34}{out['t_slow'] * 1e9:>11.2f} ns ({out['n_slow']:.2f} tau)",
        f"{'beta x GBW slow / required':<34}{out['beta_gbw_slow'] / 1e6:>6.1f} / "
        f"{out['beta_gbw_required'] / 1e6:.1f} MHz",
        f"{'r_ua eq. (7) flip switch':<34}{result['r_ua']:>10.1f} ohm",
        f"{'r_us eq. (7) input switch':<34}{result['r_us']:>10.1f} ohm",
        f"{'r_is eq. (5) bottom plate':<34}{result['r_is']:>10.1f} ohm",
        f"{'r_os eq. (8) output side':<34}{result['r_os']:>10.1f} ohm",
        f"{'input switch typical / slow':<34}{out['r_in_typ']:>6.1f} / {out['r_in_slow']:.1f} ohm",
        f"{'bottom switch typical / slow':<34}{out['r_bottom_typ']:>6.1f} / {out['r_bottom_slow']:.1f} ohm",
        f"{'tracking pole slow':<34}{out['tracking_pole'] / 1e9:>10.2f} GHz",
        f"{'Rz':<34}{result['rz']:>10.1f} ohm",
        f"{'OTA supply power':<34}{out['power'] * 1e3:>11.2f} mW",
        f"{'input pair VSG, ss -40 C':<34}{out['tail_vsg']:>12.3f} V",
        f"{'tail vdsat, ss -40 C':<34}{out['tail_vdsat']:>12.3f} V",
        "",
        f"{'check':<18}{'result':<8}gates  figure",
    ]
    for name, passed, gates, text in out["checks"]:
        lines.append(f"{name:<18}{'pass' if passed else 'FAIL':<8}{'yes' if gates else 'no':<7}{text}")
    lines += ["",
              f"Switch resistances at the slow corner are from the {slow_corner} tables with the gate drive "
              f"of a {seeds['converter']['vdd_min']} V supply, the bottom-plate switch with its source "
              f"at {summing_top(samp):.2f} V.",
              "The slow settling takes the budget's phase margin and the seeds' GBW ratio, "
              "not a simulation.",
              "The tail headroom takes the input pair's VSG, with its well on VDD, and the tail's "
              "vdsat from the ss -40 C tables at the top of the hold input range.",
              "The noise terms are thermal with the gamma seed. Flicker noise is left out.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the track-and-hold from look-up tables.")
    parser.add_argument("--lut", type=Path, required=True)
    parser.add_argument("--slow-lut", type=Path, required=True)
    parser.add_argument("--slow-cold-lut", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--seeds", type=Path, default=SEEDS)
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        seeds = load_seeds(args.seeds)
        tables = load(args.lut)
        slow_tables = load(args.slow_lut)
        if slow_tables["nfet"].corner != "ss":
            raise SizingError(f"{args.slow_lut} holds the {slow_tables['nfet'].corner} corner, "
                              f"the switch resistances need ss")
        slow_cold = load(args.slow_cold_lut)
        print(f"size: tables from {args.lut}, switches at the slow corner from {args.slow_lut}, "
              f"tail headroom from {args.slow_cold_lut}, seeds from {args.seeds}", flush=True)
        result = solve(seeds, tables, slow_tables)
        print(f"size: parasitics settled after {result['iterations']} iterations, "
              f"beta {result['beta']:.3f}", flush=True)
        out = figures(seeds, result, slow_cold)
    except (TableError, SizingError, KeyError) as error:
        print(f"size: FAILED: {error}", file=sys.stderr)
        return 1

    corner = f"{tables['nfet'].corner} {tables['nfet'].temp:g} C"
    slow_corner = f"{slow_tables['nfet'].corner} {slow_tables['nfet'].temp:g} C"
    text = summary_text(seeds, result, out, corner, slow_corner)
    summary = args.out.with_name("summary.txt")
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(text)
    print(text)

    failed = [name for name, passed, gates, _ in out["checks"] if gates and not passed]
    if failed:
        print(f"size: FAILED checks: {', '.join(failed)}; {args.out} not written", file=sys.stderr)
        if args.out.exists():
            args.out.unlink()
        return 1

    write_csv(args.out, rows(seeds, result))
    print(f"size: wrote {args.out} and {summary} in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
