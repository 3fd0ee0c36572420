#!/usr/bin/env python3
"""Runs the whole OTA's loop, cmloop and op benches and the device operating points at every corner of its limits file.
It chose the hand sizes, and it stays as a second simulation beside analogsizer size."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analogsizer import limits, sizes, xschem  # noqa: E402
from analogsizer.errors import InputError  # noqa: E402
from analogsizer.files import read_text  # noqa: E402
from analogsizer.ngspice import RunError, figures, run_bench  # noqa: E402
from stage1_hand import worst  # noqa: E402

SIZES = ROOT / "blocks" / "ota_bulk.sizes.yaml"
LIMITS = ROOT / "signoff" / "ota_bulk.limits.toml"
CONFIGURATION = ROOT / "signoff" / "ota_bulk.toml"
BENCHES = ROOT / "benches" / "ota_bulk"
DECK = ROOT / "sizing" / "ota_bulk_hand.spice"
STAGE = ROOT / "xschem" / "ota_bulk_stage1.sch"
BLOCK = ROOT / "xschem" / "ota_bulk.sch"
NETLIST = ROOT / "build" / "netlist" / "ota_bulk.spice"
BUILD = ROOT / "build" / "ota_bulk_hand"
TOP = "ota_bulk"

BENCH_FIGURES = {
    "loop": ("dc_gain_db", "ugf_khz", "phase_margin_deg"),
    "cmloop": ("dc_gain_db", "ugf_khz", "phase_margin_deg"),
    "op": ("supply_ua", "cm_error_mv", "vout_cm_v", "vin_cm_v"),
}
STAGE_FIGURES = ("a1_db", "a2_db", "k_low", "vf_pole_hz", "v1_v", "vf_v", "vbp_v", "vbn_v", "v8_v", "cmfb_v")
SHARE = re.compile(r"^m10_share_pct\s*=\s*(\S+)\s*$", re.M)
DEVICE = re.compile(r"^device (\S+) id (\S+) gm (\S+) gmb (\S+) gds (\S+) vgs (\S+) vds (\S+) vdss (\S+) cgg (\S+)\s*$", re.M)
QUANTITIES = ("id", "gm", "gmb", "gds", "vgs", "vds", "vdss", "cgg")
INSTANCE = re.compile(r"^(x\S+)\s+(.*?)\s+(\S+)((?:\s+\w+=\S+)*)\s*$", re.I)
# threshold sigma of one device times sqrt(W L), V um, as in the kit's sg13g2_moslv_mismatch.lib
AVT = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
# the first stage's devices, each of whose current errors reaches the input through gmb1
OFFSET_DEVICES = ("M1A", "M1B", "M2A", "M2B", "M3A", "M3B")


def block_netlist(sizes_path, build, stage=STAGE):
    """xschem's netlist of the block with these sizes: the Makefile's build/netlist/ota_bulk.spice for the
    committed sizes and stage, otherwise both schematics rewritten and the block netlisted under build.
    stage may be another drawing of the first stage, such as one with fewer units of M3."""
    committed = Path(sizes_path).resolve() == SIZES.resolve() and Path(stage).resolve() == STAGE.resolve()
    return xschem.sized_netlist([stage, BLOCK], sizes_path, build, NETLIST if committed else None)


def device_paths(netlist, top=TOP, prefix="xdut"):
    """{model: [instance path]} of every kit transistor under the top subcircuit, as ngspice names them."""
    text = read_text(netlist, "netlist")
    cells, name = {}, None
    for record in text.splitlines():
        words = record.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = []
        elif words and words[0].lower() == ".ends":
            name = None
        elif name is not None:
            match = INSTANCE.match(record)
            if match:
                cells[name].append((match[1].lower(), match[3]))
    if top not in cells:
        raise InputError(netlist, 0, f"no subcircuit {top}")

    found = {"sg13_lv_nmos": [], "sg13_lv_pmos": []}

    def walk(cell, path):
        for instance, model in cells[cell]:
            if model in found:
                found[model].append(f"{path}.{instance}")
            elif model in cells:
                walk(model, f"{path}.{instance}")

    walk(top, prefix)
    return found


def devices_include(paths):
    return "".join(f".control\nset {kind} = ( {' '.join(paths[model])} )\n.endc\n"
                   for kind, model in (("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos")))


def share_figures(output, where):
    """M10's share of each side from the op bench's output, and the lesser of the two as op.m10_share_pct."""
    shares = [float(value) for value in SHARE.findall(output)]
    if len(shares) != 2:
        raise RunError(f"{where}: op printed {len(shares)} m10_share_pct values, not 2")
    return {"op.m10_share_pct": min(shares), "op.m10_share_a_pct": shares[0], "op.m10_share_b_pct": shares[1]}


def device_figures(output, where, paths):
    """{instance path: {quantity: value}} of every device that the devices deck printed, which must be all of
    paths ({model: [instance path]})."""
    table = {}
    for match in DEVICE.finditer(output):
        try:
            table[match[1]] = dict(zip(QUANTITIES, map(float, match.groups()[1:])))
        except ValueError:
            raise RunError(f"{where}: ngspice printed {match[0]!r}") from None
    missing = sorted({path for listed in paths.values() for path in listed} - set(table))
    if missing:
        raise RunError(f"{where}: ngspice printed no operating point of {', '.join(missing)}")
    return table


def offset_sigma_mv(devices, sized):
    """Sigma of the input-referred offset from the thresholds of M1, M2 and M3 on both sides.

    A threshold step dVT moves its device's current by gm dVT, and the first stage turns a current error on V1
    into an input voltage through gmb1, because the input drives the bulk. The units of M3 add up to one device
    of their whole area.
    """
    gmb1 = (devices["xdut.x1.xm1a"]["gmb"] + devices["xdut.x1.xm1b"]["gmb"]) / 2
    variance = 0.0
    for name in OFFSET_DEVICES:
        size = sized[name]
        unit = re.compile(rf"xdut\.x1\.x{name.lower()}\d*")
        gm = [op["gm"] for path, op in devices.items() if unit.fullmatch(path)]
        if len(gm) != size.units:
            raise RunError(f"{name}: {len(gm)} operating points for {size.units} units")
        sigma_vt = AVT[size.model] / math.sqrt(size.w * size.l * size.units)
        variance += (sum(gm) / gmb1 * sigma_vt) ** 2
    return 1e3 * math.sqrt(variance)


def run_corner(corner, netlist, build, paths, sized):
    """Every figure of one corner: the benches' under BENCH.NAME, the stage gains, and the device table."""
    devices_text = devices_include(paths)
    where = (corner.process, corner.temp, corner.vdd)
    folder = Path(build) / corner.name
    values = {}
    for bench, names in BENCH_FIGURES.items():
        output = run_bench(BENCHES / f"{bench}.spice", folder / bench, [netlist], where, cap=corner.cap)
        values.update({f"{bench}.{name}": value for name, value in figures(output, folder / bench, names).items()})
        if bench == "op":
            values.update(share_figures(output, folder / bench))
    output = run_bench(DECK, folder / "devices", [netlist], where, cap=corner.cap,
                       files={"devices.inc": devices_text})
    values.update(figures(output, folder / "devices", STAGE_FIGURES))
    devices = device_figures(output, folder / "devices", paths)
    values["offset_sigma_mv"] = offset_sigma_mv(devices, sized)
    return values, devices


def run_corners(sizes_path=SIZES, limits_path=LIMITS, build=BUILD, jobs=4, only=None, stage=STAGE):
    """{corner name: (figures, device table)} at every corner of the limits file."""
    table = limits.corners(limits_path)
    if only:
        unknown = set(only) - {corner.name for corner in table}
        if unknown:
            raise InputError(limits_path, 0, f"no corner {', '.join(sorted(unknown))}")
        table = [corner for corner in table if corner.name in only]
    netlist = block_netlist(sizes_path, build, stage)
    sized = sizes.read(sizes_path)
    paths = device_paths(netlist)
    if not all(paths.values()):
        raise InputError(netlist, 0, "the netlist holds no sg13_lv_nmos or no sg13_lv_pmos under ota_bulk")
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner.name: pool.submit(run_corner, corner, netlist, build, paths, sized) for corner in table}
        return {name: future.result() for name, future in futures.items()}


def verdicts(results, rows):
    """One line for each row whose figure the run has: its worst value, the corner and met or not met."""
    lines = []
    for row in rows:
        if row.figure not in next(iter(results.values())):
            continue
        for bound, pick, holds in ((row.low, min, lambda value, limit: value >= limit),
                                   (row.high, max, lambda value, limit: value <= limit)):
            if bound is None:
                continue
            corner, value = worst(results, row.figure, pick)
            word = "met" if holds(value, bound) else "not met"
            kind = "stretch" if row.stretch else "binding"
            sense = "min" if pick is min else "max"
            lines.append(f"{row.name:<22} {row.figure:<24} worst {value:10.3f} {row.unit:<4} at {corner:<7} "
                         f"{sense} {bound:g}: {word} ({kind})")
    return lines


def figure_table(results):
    head = ("corner", "gain_dB", "ugf_kHz", "pm_deg", "cm_pm_deg", "cm_ugf_kHz", "cm_dc_dB", "supply_uA",
            "cm_err_mV", "vin_cm_V", "m10_A_%", "m10_B_%", "A1_dB", "A2_dB", "k", "VF_pole_kHz", "vos_sig_mV")
    keys = ("loop.dc_gain_db", "loop.ugf_khz", "loop.phase_margin_deg", "cmloop.phase_margin_deg", "cmloop.ugf_khz",
            "cmloop.dc_gain_db", "op.supply_ua", "op.cm_error_mv", "op.vin_cm_v", "op.m10_share_a_pct",
            "op.m10_share_b_pct", "a1_db", "a2_db", "k_low", "vf_pole_hz", "offset_sigma_mv")
    rows = [" ".join(f"{word:>11}" for word in head)]
    for name, values in results.items():
        cells = [name] + [f"{values[key] / 1e3:.1f}" if key == "vf_pole_hz" else f"{values[key]:.3f}" if key == "op.vin_cm_v"
                          else f"{values[key]:.2f}" for key in keys]
        rows.append(" ".join(f"{cell:>11}" for cell in cells))
    return "\n".join(rows)


def device_table(name, table):
    rows = [f"{name}: {'device':<16} {'id nA':>9} {'gm uS':>8} {'gmb uS':>8} {'gds nS':>9} {'gm/id':>6} "
            f"{'vgs V':>7} {'vds V':>7} {'vdsat V':>8} {'cgg fF':>8}"]
    for device, op in table.items():
        ratio = op["gm"] / op["id"] if op["id"] else float("nan")
        rows.append(f"{name}: {device:<16} {op['id'] * 1e9:9.1f} {op['gm'] * 1e6:8.3f} {op['gmb'] * 1e6:8.3f} "
                    f"{op['gds'] * 1e9:9.2f} {ratio:6.1f} {op['vgs']:7.3f} {op['vds']:7.3f} {op['vdss']:8.3f} "
                    f"{op['cgg'] * 1e15:8.2f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--build", default=BUILD)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", help="comma-separated corner names; all of the limits file by default")
    parser.add_argument("--stage", default=STAGE, help="schematic of the first stage (default %(default)s)")
    parser.add_argument("--brief", action="store_true", help="leave out the operating point of every device")
    args = parser.parse_args(argv)
    only = args.corners.split(",") if args.corners else None
    try:
        rows = limits.rows(args.limits, CONFIGURATION)
        results = run_corners(args.sizes, args.limits, args.build, args.jobs, only, args.stage)
    except (InputError, RunError) as error:
        print(f"ota_bulk_hand: {error}", file=sys.stderr)
        return 2 if isinstance(error, InputError) else 1

    figures_of = {name: values for name, (values, _) in results.items()}
    print(figure_table(figures_of))
    print()
    print("\n".join(verdicts(figures_of, rows)))
    if not args.brief:
        for name, (_, table) in results.items():
            print()
            print(device_table(name, table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
