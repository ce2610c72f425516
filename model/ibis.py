#!/usr/bin/env python3
"""IBIS kit writer"""

import argparse
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
COMPONENT = "jerphi"
MODEL = "jerphi_rx"
IBS_NAME = "jerphi.ibs"
AMI_NAME = "jerphi.ami"
LIBRARY_NAME = "libjerphi_ami.so"
PAD_FIGURES = ("r_term_diff_ohm", "c_comp_ff", "pad_bias_v")
# Slicer offset limit at 3 sigma in the specification, used as the receiver's vdiff
VDIFF_V = 0.025
# make ami-check compares bits from the 3,000th on, after the loop has locked
IGNORE_BITS = 3000
TABLE_STEP_V = 0.2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(Exception):
    pass


def report(message):
    print(f"ibis: {message}", flush=True)


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read ({error})") from None


def read_pad_log(path):
    """r_term_diff_ohm, c_comp_ff and pad_bias_v from an ngspice log of benches/pad.sp."""
    text = read_text(path)
    figures = {}
    for name in PAD_FIGURES:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})(?:\s|$)", text, re.MULTILINE)
        if len(found) != 1:
            raise KitError(f"{path}: {len(found)} lines of '{name} = number', expected one")
        figures[name] = float(found[0])
    if not (math.isfinite(figures["r_term_diff_ohm"]) and 20 < figures["r_term_diff_ohm"] < 1000):
        raise KitError(f"{path}: r_term_diff_ohm = {figures['r_term_diff_ohm']:g} is outside 20 to 1000 ohm")
    if not (math.isfinite(figures["c_comp_ff"]) and 0 < figures["c_comp_ff"] < 10000):
        raise KitError(f"{path}: c_comp_ff = {figures['c_comp_ff']:g} is outside 0 to 10,000 fF")
    return figures


def read_params_corner(path):
    """The corner line of a model parameter file."""
    text = read_text(path)
    corners = re.findall(r"^\s*corner\s*=\s*(\S+)\s*(?:#.*)?$", text, re.MULTILINE)
    if len(corners) != 1:
        raise KitError(f"{path}: {len(corners)} corner lines, expected one")
    return corners[0]


def read_corner_table(path):
    """Supply and temperature of each corner from the signoff limits file."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: cannot read ({error})") from None
    corners = {entry.get("name"): entry for entry in table.get("corner", [])}
    result = {}
    for name in CORNERS:
        entry = corners.get(name)
        if entry is None or "vdd" not in entry or "temp" not in entry:
            raise KitError(f"{path}: no corner {name} with vdd and temp")
        result[name] = {"vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
    return result


def split_termination(r_side, vdd, vcm):
    """Resistors to ground and to the supply whose Thevenin equivalent is r_side to vcm."""
    if not 0 < vcm < vdd:
        raise KitError(f"the centre tap {vcm:g} V lies outside the supply 0 to {vdd:g} V")
    return r_side * vdd / (vdd - vcm), r_side * vdd / vcm


def clamp_tables(pads, supplies):
    """GND and POWER clamp rows (table voltage, currents at tt, ss, ff) of the linear termination."""
    vdd = supplies["tt"]["vdd"]
    steps = int(round(3 * vdd / TABLE_STEP_V))
    voltages = [round(-vdd + k * TABLE_STEP_V, 6) for k in range(steps + 1)]
    ground, power = [], []
    for volts in voltages:
        ground_row, power_row = [], []
        for corner in CORNERS:
            r_ground, r_power = split_termination(pads[corner]["r_term_diff_ohm"] / 2,
                                                  supplies[corner]["vdd"], pads[corner]["pad_bias_v"])
            # Into the pin is positive; a POWER Clamp voltage is the supply less the pin
            ground_row.append(volts / r_ground)
            power_row.append(-volts / r_power)
        ground.append((volts, ground_row))
        power.append((volts, power_row))
    return ground, power


def table_lines(rows):
    lines = ["| voltage    I(typ)          I(min)          I(max)"]
    for volts, currents in rows:
        lines.append(f"{volts:7.3f}   " + "  ".join(f"{value:14.6e}" for value in currents))
    return lines


def ibs_text(pads, supplies):
    capacitances = [pads[corner]["c_comp_ff"] for corner in CORNERS]
    c_typ, c_min, c_max = capacitances[0], min(capacitances), max(capacitances)
    vcm = pads["tt"]["pad_bias_v"]
    volts = [supplies[corner]["vdd"] for corner in CORNERS]
    temps = [supplies[corner]["temp"] for corner in CORNERS]
    ground, power = clamp_tables(pads, supplies)
    r_text = ", ".join(f"{pads[corner]['r_term_diff_ohm']:.2f}" for corner in CORNERS)
    c_text = ", ".join(f"{pads[corner]['c_comp_ff']:.1f}" for corner in CORNERS)

    lines = [
        "[IBIS Ver]      7.0",
        f"[File Name]     {IBS_NAME}",
        "[File Rev]      1.0",
        "[Source]        Pad bench (benches/pad.sp) and model parameter files",
        "                of the jerphi block runs at tt, ss and ff.",
        "[Notes]         Typ, Min and Max hold the tt, ss and ff corners, except",
        "                C_comp, whose Min and Max are its smallest and largest.",
        f"                Differential termination {r_text} ohm and",
        f"                C_comp {c_text} fF per pad at tt, ss and ff, from the",
        "                AC impedance at the pads (R at 10 MHz, C at 1 GHz).",
        "                The clamp tables are the linear termination, half the",
        "                differential one per side to the pads' own bias, split",
        "                between ground and supply. The ESD diodes' conduction and",
        "                the centre tap's own common-mode impedance are left out.",
        "                Die pads only, with no package.",
        "|",
        f"[Component]     {COMPONENT}",
        "[Manufacturer]  jerphi project",
        "[Package]",
        "| variable  typ    min    max",
        "R_pkg       0      NA     NA",
        "L_pkg       0nH    NA     NA",
        "C_pkg       0pF    NA     NA",
        "|",
        "[Pin]   signal_name   model_name",
        f"1       rxp           {MODEL}",
        f"2       rxn           {MODEL}",
        "3       vdda          POWER",
        "4       vss           GND",
        "|",
        "[Diff Pin]  inv_pin  vdiff   tdelay_typ  tdelay_min  tdelay_max",
        f"1           2        {VDIFF_V * 1e3:.0f}mV    0ns         NA          NA",
        "|",
        f"[Model]         {MODEL}",
        "Model_type      Input",
        f"Vinl = {vcm - VDIFF_V / 2:.4f}V",
        f"Vinh = {vcm + VDIFF_V / 2:.4f}V",
        f"C_comp          {c_typ:.2f}fF   {c_min:.2f}fF   {c_max:.2f}fF",
        "|",
        "|               typ      min      max",
        f"[Voltage Range] {volts[0]:.3f}V   {volts[1]:.3f}V   {volts[2]:.3f}V",
        f"[Temperature Range] {temps[0]:.0f}   {temps[1]:.0f}   {temps[2]:.0f}",
        "|",
        "[GND Clamp]",
        *table_lines(ground),
        "|",
        "[POWER Clamp]",
        *table_lines(power),
        "|",
        "[Algorithmic Model]",
        f"Executable  Linux_gcc_64  {LIBRARY_NAME}  {AMI_NAME}",
        "[End Algorithmic Model]",
        "|",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def ami_text():
    return f"""(jerphi
    (Description "jerphi 2 Gb/s NRZ receiver: CTLE, four slicers and the CDR loop of the RTL")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init applies the CTLE to the impulse response"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave returns the slicer input and one clock time per bit"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value {IGNORE_BITS})
            (Description "bits to leave out while the CDR loop locks"))
        (Modulation (Usage Info) (Type String) (Value "NRZ"))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (Corner "tt" "ss" "ff")
            (Description "block runs behind the model, following the Typ, Min and Max of the IBIS model"))
        (params_file (Usage In) (Type String) (Value "")
            (Description "parameter file; empty takes params_CORNER.txt beside the library"))
        (seed (Usage In) (Type Integer) (Range 1 0 2147483647)
            (Description "seed of the slicer and CTLE noise"))
        (noise (Usage In) (Type Integer) (List 1 0)
            (Description "1 adds the slicer and CTLE noise at each decision"))
        (clock_offset_ui (Usage In) (Type Float) (Range 0 -4 4)
            (Description "shift of every sampling instant, late positive"))
    )
)
"""


def parse_corner_paths(values, option):
    paths = {}
    for value in values or []:
        corner, separator, path = value.partition("=")
        if not separator or corner not in CORNERS or not path:
            raise KitError(f"{option} {value}: expected CORNER=PATH with CORNER one of {', '.join(CORNERS)}")
        if corner in paths:
            raise KitError(f"{option}: corner {corner} given twice")
        paths[corner] = Path(path)
    missing = [corner for corner in CORNERS if corner not in paths]
    if missing:
        raise KitError(f"{option}: no file for {', '.join(missing)}")
    return paths


def write_kit(pad_logs, params_files, library, corner_table, out):
    supplies = read_corner_table(corner_table)
    pads = {}
    for corner in CORNERS:
        pads[corner] = read_pad_log(pad_logs[corner])
        found = read_params_corner(params_files[corner])
        if found != corner:
            raise KitError(f"{params_files[corner]}: corner {found}, expected {corner}")
        report(f"{corner}: {pads[corner]['r_term_diff_ohm']:.2f} ohm, {pads[corner]['c_comp_ff']:.1f} fF per pad, "
               f"pad bias {pads[corner]['pad_bias_v']:.3f} V")
    if not Path(library).is_file():
        raise KitError(f"{library}: no such library")

    # Write the kit
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / IBS_NAME).write_text(ibs_text(pads, supplies))
    (out / AMI_NAME).write_text(ami_text())
    shutil.copyfile(library, out / LIBRARY_NAME)
    for corner in CORNERS:
        shutil.copyfile(params_files[corner], out / f"params_{corner}.txt")
    report(f"wrote {IBS_NAME}, {AMI_NAME}, {LIBRARY_NAME} and params_tt/ss/ff.txt in {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the IBIS-AMI kit: jerphi.ibs, jerphi.ami, "
                                                 "the library and its parameter files.")
    parser.add_argument("--pad", action="append", metavar="CORNER=LOG",
                        help="ngspice log of the pad bench at tt, ss and ff")
    parser.add_argument("--params", action="append", metavar="CORNER=FILE",
                        help="model parameter file at tt, ss and ff")
    parser.add_argument("--library", required=True, help="AMI library to copy")
    parser.add_argument("--corners", required=True, help="signoff limits file with the corner table")
    parser.add_argument("--out", required=True, help="kit folder")
    args = parser.parse_args(argv)
    try:
        write_kit(parse_corner_paths(args.pad, "--pad"), parse_corner_paths(args.params, "--params"),
                  args.library, args.corners, args.out)
    except KitError as error:
        print(f"ibis: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
