#!/usr/bin/env python3
"""Interpolation error of coarser VDS axes, read off tables swept at 25 mV over the whole VDS range.

Each candidate axis keeps a subset of the 25 mV nodes. The nodes it drops are predicted from their kept neighbours
as analogsizer.lut.Table interpolates them (linear in log id, log gds/id and the log of each capacitance, linear
in gm/id) and compared with the stored value. Nodes where id/W is below 1 nA/um are left out. Build the tables
first with the full VDS axis, for example

    analogsizer lut --device sg13_lv_nmos --corners typ,ss,ff --temps -40,27,125 --vds 0.025:1.2:0.025 \\
        --out build/benchmarks/fine/sg13_lv_nmos.nc --runs build/benchmarks/fine/runs
"""

import argparse
import sys

import numpy as np

CANDIDATES = {
    "25 mV to 0.3 V, then 50 mV": ((0.025, 0.3, 0.025), (0.35, 1.2, 0.05)),
    "25 mV to 0.6 V, then 100 mV": ((0.025, 0.6, 0.025), (0.7, 1.2, 0.1)),
    "25 mV to 0.5 V, 50 mV to 0.8 V, then 100 mV": ((0.025, 0.5, 0.025), (0.55, 0.8, 0.05), (0.9, 1.2, 0.1)),
    "25 mV to 0.4 V, 50 mV to 1.0 V, then 100 mV": ((0.025, 0.4, 0.025), (0.45, 1.0, 0.05), (1.1, 1.2, 0.1)),
}
ANALOG_VGS = 0.8  # V; the second figure of each quantity keeps to VGS at or below this
LEAST_ID = 1e-9  # A/um


def axis(parts):
    return np.round(np.concatenate([np.arange(start, stop + 1e-9, step) for start, stop, step in parts]), 6)


def planes(dataset):
    """{name: (interpolated as, array on the table's axes)} of the quantities that lookups form."""
    current = dataset["id"].values.astype(float)
    safe = np.where(current > 0, current, 1.0)
    overlap = dataset["cgdol"].values.astype(float)
    return {"id/W": ("log", current), "gds/id": ("log", dataset["gds"].values / safe),
            "gm/id": ("linear", dataset["gm"].values / safe), "cgg/W": ("log", dataset["cgg"].values.astype(float)),
            "cgd/W": ("log", dataset["cgd"].values + overlap),
            "cdd/W": ("log", dataset["cdd"].values + overlap + dataset["cjd"].values)}


def errors(dataset, kept_values):
    """{name: (largest error, largest at VGS <= ANALOG_VGS, share of dropped nodes over 1 %)}."""
    vds, vgs = dataset.vds.values, dataset.vgs.values
    missing = [value for value in kept_values if np.min(np.abs(vds - value)) > 1e-6]
    if missing:
        sys.exit(f"vds_steps: the table has no VDS node at {missing[0]:g} V; build it at 25 mV steps")
    kept = np.array([k for k, value in enumerate(vds) if np.min(np.abs(kept_values - value)) < 1e-6])
    dropped = np.array([k for k in range(len(vds)) if k not in kept])
    low = np.array([kept[kept < k].max() for k in dropped])
    high = np.array([kept[kept > k].min() for k in dropped])
    weight = ((vds[dropped] - vds[low]) / (vds[high] - vds[low]))[:, None]
    current = dataset["id"].values
    counted = current[..., dropped, :] > LEAST_ID
    found = {}
    for name, (kind, values) in planes(dataset).items():
        if kind == "log":
            values = np.log(np.where(values > 0, values, 1.0))
        predicted = values[..., low, :] * (1 - weight) + values[..., high, :] * weight
        if kind == "log":
            error = np.abs(np.expm1(predicted - values[..., dropped, :]))
        else:
            error = np.abs(predicted - values[..., dropped, :]) / np.maximum(np.abs(values[..., dropped, :]), 1.0)
        error = np.where(counted, error, 0.0)
        analog = error[..., vgs <= ANALOG_VGS + 1e-9, :, :]
        found[name] = (error.max(), analog.max(), np.mean(error[counted] > 0.01))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("tables", nargs="+", help="netCDF tables written by analogsizer lut with --vds 0.025:1.2:0.025")
    args = parser.parse_args()
    import xarray

    for path in args.tables:
        with xarray.open_dataset(path, engine="h5netcdf") as dataset:
            print(f"{path}: corners {', '.join(map(str, dataset.corner.values))}, temperatures "
                  f"{', '.join(f'{temp:g}' for temp in dataset.temp.values)} C")
            for name, parts in CANDIDATES.items():
                kept_values = axis(parts)
                found = errors(dataset, kept_values)
                print(f"  {name} ({len(kept_values)} values): "
                      + "; ".join(f"{quantity} {100 * most:.1f} % ({100 * analog:.1f} % at VGS <= {ANALOG_VGS:g} V, "
                                  f"{100 * share:.2f} % of nodes over 1 %)"
                                  for quantity, (most, analog, share) in found.items()))


if __name__ == "__main__":
    main()
