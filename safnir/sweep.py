"""Drain-current sweeps and operating-point capacitances of the four devices, one ngspice run per corner."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from safnir.kit import DEVICE_SYMBOLS, KitError, kit as find_kit

DEVICES = DEVICE_SYMBOLS
LENGTHS_UM = (0.35, 0.5, 0.75, 1.0)
WIDTHS_UM = (0.42, 0.5, 0.55, 0.64, 0.84, 1.0, 1.26, 1.5, 1.68, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0)
VDS_V = (0.05, 0.3, 0.6)
VGS_START_V, VGS_STOP_V, VGS_STEP_V = -0.4, 0.8, 0.005
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES_C = (0, 27, 70)
SUPPLY_V = 0.6
GMIN_S = "1e-15"
CAP_VDS_V = 0.3  # capacitances are read at half the supply

# Drain extent of an unshared finger, as the extracted slices give it (ad = 0.375 W)
DIFFUSION_UM = 0.375

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
HSA_NOTE = "Compatibility modes selected: hs a"
CAPACITANCE_HEADER = "l_um,w_um,cg0_f_per_um2,cg1_f_per_um2,cj_f_per_um"


class SweepError(RuntimeError):
    """A sweep that could not be run or whose output cannot be read."""


@dataclass(frozen=True)
class Curve:
    index: int
    device: str
    l_um: float
    w_um: float
    vds_v: float


def curves():
    """Every swept curve in deck order."""
    found = []
    for device in DEVICES:
        for l_um in LENGTHS_UM:
            for w_um in WIDTHS_UM:
                for vds_v in VDS_V:
                    found.append(Curve(len(found) + 1, device, l_um, w_um, vds_v))
    return found


def vgs_points():
    count = round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V) + 1
    return np.round(VGS_START_V + VGS_STEP_V * np.arange(count), 6)


def column(curve):
    return f"l{curve.l_um:g}_w{curve.w_um:g}_vds{curve.vds_v:g}"


def folder_name(corner, temp_c):
    return f"{corner}_{temp_c}c"


def is_pmos(device):
    return device.startswith("pfet")


def inner(curve):
    """ngspice name of the model instance inside the kit's subcircuit."""
    return f"m.x{curve.index}.msky130_fd_pr__{curve.device}"


# DECK
def deck(corner, temp_c, models):
    """Batch deck of one corner and temperature holding every device, length, width and VDS."""
    lines = [f"* safnir device sweep: {corner}, {temp_c} C",
             f".lib {models} {corner}",
             f".option gmin={GMIN_S}",
             f".temp {temp_c}",
             f"vsup sup 0 {SUPPLY_V}",
             "vg g 0 0",
             "* PMOS gates mirror the sweep about the supply",
             "egp gp 0 sup g 1"]
    for curve in curves():
        w, ad, pd = curve.w_um, DIFFUSION_UM * curve.w_um, 2 * (curve.w_um + DIFFUSION_UM)
        geometry = f"w={w:g} l={curve.l_um:g} ad={ad:.6g} as={ad:.6g} pd={pd:.6g} ps={pd:.6g}"
        if is_pmos(curve.device):
            lines.append(f"vd{curve.index} d{curve.index} 0 {SUPPLY_V - curve.vds_v:.6g}")
            lines.append(f"x{curve.index} d{curve.index} gp sup sup sky130_fd_pr__{curve.device} {geometry}")
        else:
            lines.append(f"vd{curve.index} d{curve.index} 0 {curve.vds_v:g}")
            lines.append(f"x{curve.index} d{curve.index} g 0 0 sky130_fd_pr__{curve.device} {geometry}")

    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=10",
              f"dc vg {VGS_START_V:g} {VGS_STOP_V:g} {VGS_STEP_V:g}",
              "wrdata currents.txt " + " ".join(f"i(vd{curve.index})" for curve in curves())]
    capped = [curve for curve in curves() if curve.vds_v == CAP_VDS_V]
    for label, vgs in (("vgs0", 0), ("vgs1", SUPPLY_V)):
        lines += [f"alter vg dc={vgs:g}", "op", f"echo capacitances {label}"]
        for curve in capped:
            name = inner(curve)
            lines.append(f"print @{name}[cgg] @{name}[cgso] @{name}[cgdo] @{name}[cgbo] @{name}[capbd]")
    lines += ["echo sweep done", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING
def read_currents(path):
    """VGS points and the drain-current magnitude of every curve, from ngspice's wrdata file."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"{path}: unreadable ngspice output ({error})") from None
    expected = ["v-sweep"] + [f"i(vd{curve.index})" for curve in curves()]
    if header != expected:
        raise SweepError(f"{path}: columns are not those of the deck")
    vgs = vgs_points()
    if data.shape != (len(vgs), len(expected)) or not np.allclose(data[:, 0], vgs, atol=1e-9):
        raise SweepError(f"{path}: {data.shape[0]} rows where {len(vgs)} VGS points were swept")
    currents = {}
    for curve in curves():
        values = data[:, curve.index]
        # Drain sources carry NMOS current out of the + node and PMOS current into it
        currents[curve] = values if is_pmos(curve.device) else -values
    return vgs, currents


def read_capacitances(text):
    """Gate and drain-junction capacitances per device from the printed operating points."""
    values = {}
    label = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["capacitances"] and len(words) == 2:
            label = words[1]
        elif label and len(words) == 3 and words[1] == "=" and words[0].startswith("@m.x"):
            values[(label, words[0])] = float(words[2])
    table = {}
    for curve in curves():
        if curve.vds_v != CAP_VDS_V:
            continue
        name = inner(curve)
        try:
            gate = [sum(values[(label, f"@{name}[{part}]")] for part in ("cgg", "cgso", "cgdo", "cgbo"))
                    for label in ("vgs0", "vgs1")]
            junction = values[("vgs0", f"@{name}[capbd]")]
        except KeyError as error:
            raise SweepError(f"ngspice printed no {error.args[0][1]} at {error.args[0][0]}") from None
        area = curve.w_um * curve.l_um
        table[(curve.device, curve.l_um, curve.w_um)] = (gate[0] / area, gate[1] / area, junction / curve.w_um)
    return table


# WRITING
def write_corner(folder, vgs, currents, capacitances):
    for device in DEVICES:
        own = [curve for curve in curves() if curve.device == device]
        header = ",".join(["vgs_v"] + [column(curve) for curve in own])
        rows = np.column_stack([vgs] + [currents[curve] for curve in own])
        np.savetxt(folder / f"{device}.csv", rows, delimiter=",", header=header, comments="", fmt="%.9g")

        lines = [CAPACITANCE_HEADER]
        for (name, l_um, w_um), (cg0, cg1, cj) in capacitances.items():
            if name == device:
                lines.append(f"{l_um:g},{w_um:g},{cg0:.6g},{cg1:.6g},{cj:.6g}")
        (folder / f"{device}_caps.csv").write_text("\n".join(lines) + "\n")


def run_corner(corner, temp_c, models, out):
    """Run one corner and temperature in its own folder; its CSV files appear only once all are read."""
    final = out / folder_name(corner, temp_c)
    work = Path(tempfile.mkdtemp(dir=out, prefix=f".{final.name}."))
    work.chmod(0o755)
    try:
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / "deck.sp").write_text(deck(corner, temp_c, models))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
        (work / "ngspice.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "sweep done" not in result.stdout:
            raise SweepError(f"{corner} {temp_c} C: ngspice failed (exit {result.returncode}), "
                             f"see {final}.failed/ngspice.log")
        # Without hsa, nf and the low-threshold PMOS at ss read otherwise, so such a run is refused
        if HSA_NOTE not in result.stdout + result.stderr:
            raise SweepError(f"{corner} {temp_c} C: ngspice did not take ngbehavior=hsa from the run folder's "
                             f".spiceinit, see {final}.failed/ngspice.log")
        vgs, currents = read_currents(work / "currents.txt")
        capacitances = read_capacitances(result.stdout)
        write_corner(work, vgs, currents, capacitances)
        (work / "currents.txt").unlink()
    except BaseException:
        # The run folder is kept beside the results, under a name no reader takes for a sweep
        replace_folder(work, final.with_name(final.name + ".failed"))
        if final.exists():
            shutil.rmtree(final)
        raise
    replace_folder(work, final)
    shutil.rmtree(final.with_name(final.name + ".failed"), ignore_errors=True)
    return final


def replace_folder(source, target):
    if target.exists():
        shutil.rmtree(target)
    source.rename(target)


def run(out, corners=CORNERS, temperatures=TEMPERATURES_C, kit_name="sky130", jobs=None):
    models = find_kit(kit_name).models
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = jobs or len(os.sched_getaffinity(0))
    points = [(corner, temp_c) for corner in corners for temp_c in temperatures]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_corner, corner, temp_c, models, out) for corner, temp_c in points]
        return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.sweep")
    parser.add_argument("--out", default="build/sweeps", help="folder for one subfolder per corner and temperature")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="repeat for more; every corner unless given")
    parser.add_argument("--temp", action="append", type=int, choices=TEMPERATURES_C,
                        help="repeat for more; every temperature unless given")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at once; one per core unless given")
    args = parser.parse_args(argv)

    try:
        folders = run(args.out, args.corner or CORNERS, args.temp or TEMPERATURES_C, args.kit, args.jobs)
    except (KitError, SweepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{args.out}: {len(folders)} corners and temperatures, {len(curves())} curves each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
