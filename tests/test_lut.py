import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import xarray

from analogsizer import lut, ngspice
from analogsizer.ngspice import RunError

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "lut_ngspice"

# Small grids that hold every test point below: two lengths, two finger widths, VGS at the full 25 mV step, two
# VDS planes and bulk voltages up to +0.5 V.
SMALL = ["--corners", "typ,ff", "--temps", "27,125", "--lengths", "0.75,1", "--widths", "0.5,1",
         "--vds", "0.6:0.625:0.025", "--vbs", "0.2:0.5:0.1"]
GRID = lut.Grid(l=(0.75, 1.0), w=(0.5, 1.0), vgs=lut.FULL.vgs, vds=lut.Sweep(0.6, 0.625, 0.025),
                vbs=tuple(lut.Sweep(0.2, 0.5, 0.1).values))


def command(*arguments, env=None, cwd=None):
    return subprocess.run([sys.executable, "-m", "analogsizer", "lut", *arguments], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, cwd=cwd or ROOT)


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    for device in lut.DEVICES:
        result = command("--device", device, *SMALL, "--out", str(folder / f"{device}.nc"),
                         "--runs", str(folder / "runs"), "--jobs", "2")
        assert result.returncode == 0, result.stderr
    return folder


@pytest.mark.parametrize("device", lut.DEVICES)
def test_both_devices_conduct_in_the_table_sense(tables, device):
    table = lut.Table(tables / f"{device}.nc")
    assert (table.id_w(1.0, 1.0, 0.6, 0.6, 0.2) > 1e-7).all()  # on at 0.6 V, in A/um
    assert (table.id_w(1.0, 1.0, 0.6, 0.6, 0.5) > table.id_w(1.0, 1.0, 0.6, 0.6, 0.2)).all()  # forward bias adds
    assert (table.id_w(1.0, 1.0, 0.6, 0.6, 0.2) > table.id_w(1.0, 1.0, 0.5, 0.6, 0.2)).all()
    assert (table.gmb_id(1.0, 1.0, 0.6, 0.6, 0.2) > 0).all() and (table.gds_id(1.0, 1.0, 0.6, 0.6, 0.2) > 0).all()
    for capacitance in (table.cgg_w, table.cgd_w, table.cdd_w):
        assert (capacitance(1.0, 1.0, 0.6, 0.6, 0.2) > 0).all()


def test_ft_is_gm_over_two_pi_cgg_at_a_node(tables):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    with xarray.open_dataset(tables / "sg13_lv_nmos.nc", engine="h5netcdf") as dataset:
        node = dataset.sel(corner="typ", temp=27.0, l=1.0, w=0.5, vgs=0.5, vds=0.6, vbs=0.3)
        by_hand = float(node.gm) / (2 * math.pi * float(node.cgg))
    assert table.ft(1.0, 0.5, 0.5, 0.6, 0.3)[0, 0] == pytest.approx(by_hand, rel=1e-6)
    assert 1e8 < by_hand < 1e11


def test_the_drain_capacitances_are_their_parts(tables):
    table = lut.Table(tables / "sg13_lv_pmos.nc")
    point = (0.8, 0.7, 0.55, 0.61, 0.25)
    parts = table.drain_parts(*point)
    assert table.cgd_w(*point) == pytest.approx(parts["cgd"] + parts["cgdol"], rel=1e-12)
    assert table.cdd_w(*point) == pytest.approx(parts["cdd"] + parts["cgdol"] + parts["cjd"], rel=1e-12)
    assert all((part > 0).all() for part in (parts["cgdol"], parts["cjd"]))


def test_the_table_is_single_precision_and_says_what_it_holds(tables):
    with xarray.open_dataset(tables / "sg13_lv_nmos.nc", engine="h5netcdf") as dataset:
        assert dataset["w"].values.tolist() == [0.5, 1.0]
        for name in lut.QUANTITIES:
            assert dataset[name].dtype == np.float32 and dataset[name].dims == lut.AXES
            assert dataset[name].attrs["holds"] and dataset[name].attrs["units"].endswith("/um")
        assert "lp_cgbov" in dataset["cgg"].attrs["holds"] and "single finger" in dataset["cjd"].attrs["holds"]


def test_lookups_are_vectorised_over_points_corners_and_temperatures(tables):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    assert table.corners == ["typ", "ff"] and table.temps == [27.0, 125.0]
    assert table.gm_id(1.0, 0.5, 0.5, 0.6, 0.3).shape == (2, 2)
    lengths = np.array([[0.75], [1.0]])
    gates = np.array([0.3, 0.4, 0.5])
    many = table.gm_id(lengths, 0.7, gates, 0.6, 0.3)
    assert many.shape == (2, 3, 2, 2)
    assert many[1, 2] == pytest.approx(table.gm_id(1.0, 0.7, 0.5, 0.6, 0.3))
    # ff is faster than typ at the same bias
    assert table.id_w(1.0, 0.7, 0.5, 0.6, 0.3)[1, 0] > table.id_w(1.0, 0.7, 0.5, 0.6, 0.3)[0, 0]


def test_widths_are_interpolated_in_log_w(tables):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    narrow, wide = table.id_w(1.0, 0.5, 0.5, 0.6, 0.3), table.id_w(1.0, 1.0, 0.5, 0.6, 0.3)
    between = table.id_w(1.0, math.sqrt(0.5), 0.5, 0.6, 0.3)
    assert between == pytest.approx(np.sqrt(narrow * wide), rel=1e-6)  # log id, halfway in log w


def test_the_table_inverts_along_vgs(tables):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    for quantity, target in (("id_w", 2e-6), ("gm_id", 12.0)):
        gate = table.vgs_for(quantity, target, 1.0, 0.7, 0.6, 0.3)
        assert gate.shape == (2, 2)
        for c in range(2):
            for t in range(2):
                back = getattr(table, quantity)(1.0, 0.7, gate[c, t], 0.6, 0.3)[c, t]
                assert back == pytest.approx(target, rel=1e-6)
    with pytest.raises(lut.OutsideTable, match="no VGS") as caught:
        table.vgs_for("gm_id", 60.0, 1.0, 0.7, 0.6, 0.3)
    assert caught.value.axis == "vgs"
    with pytest.raises(lut.OutsideTable, match=" l = 1.5 um") as caught:
        table.vgs_for("gm_id", np.array([12.0, 15.0]), np.array([1.0, 1.5]), 0.7, 0.6, 0.3)
    assert caught.value.axis == "l"


@pytest.mark.parametrize("values, index", [
    ([5.0, 20.0, 12.0, 4.0], 2),  # met twice, the higher interval is taken
    ([4.0, 12.0, 20.0, 5.0], 2),
    ([20.0, 12.0, 11.0, 4.0], 2),
    ([4.0, 11.0, 12.0, 20.0], 0),
    ([4.0, 5.0, 6.0, 7.0], -1),
])
def test_crossing_takes_the_highest_interval(values, index):
    assert lut.crossing(np.array(values), np.array(10.0)) == index


@pytest.mark.parametrize("axis, point", [
    ("l", (1.01, 0.7, 0.5, 0.6, 0.3)), ("l", (0.7, 0.7, 0.5, 0.6, 0.3)),
    ("w", (1.0, 1.01, 0.5, 0.6, 0.3)), ("w", (1.0, 0.49, 0.5, 0.6, 0.3)),
    ("vgs", (1.0, 0.7, 1.25, 0.6, 0.3)), ("vgs", (1.0, 0.7, -0.01, 0.6, 0.3)),
    ("vds", (1.0, 0.7, 0.5, 0.65, 0.3)), ("vds", (1.0, 0.7, 0.5, 0.575, 0.3)),
    ("vbs", (1.0, 0.7, 0.5, 0.6, 0.55)), ("vbs", (1.0, 0.7, 0.5, 0.6, 0.15)),
    ("vbs", (1.0, 0.7, 0.5, 0.6, math.nan)), ("w", (1.0, math.inf, 0.5, 0.6, 0.3)),
])
def test_a_lookup_off_the_grid_names_its_axis(tables, axis, point):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    with pytest.raises(lut.OutsideTable, match=f" {axis} = ") as caught:
        table.gm_id(*point)
    assert caught.value.axis == axis
    table.gm_id(1.0, 1.0, 1.2, 0.625, 0.5)  # the far edges are on the grid
    table.gm_id(0.75, 0.5, 0.0, 0.6, 0.2)


@pytest.mark.parametrize("quantity", ["id", "cgg", "cjd"])
def test_a_lookup_where_id_or_a_capacitance_is_zero_fails(tables, tmp_path, quantity):
    with xarray.open_dataset(tables / "sg13_lv_nmos.nc", engine="h5netcdf") as dataset:
        dataset = dataset.load()
    dataset[quantity].loc[dict(corner="ff", temp=125.0, l=1.0, w=1.0, vgs=0.5, vds=0.6, vbs=0.3)] = 0.0
    dataset.to_netcdf(tmp_path / "zero.nc", engine="h5netcdf")
    table = lut.Table(tmp_path / "zero.nc")
    for lookup in (table.gm_id, table.gmb_id, table.gds_id, table.id_w, table.ft, table.cgg_w, table.cdd_w):
        with pytest.raises(lut.LutError, match="id, gds or a capacitance is not positive .* at ff and 125 C"):
            lookup(1.0, 0.8, 0.5, 0.6, 0.3)
    table.gm_id(0.75, 0.8, 0.5, 0.6, 0.3)  # the other length is untouched
    table.gm_id(1.0, 0.8, 0.5, 0.6, 0.4)  # and the next bulk voltage


def test_one_deck_of_several_widths_gives_the_values_of_separate_decks(tmp_path):
    grid = lut.Grid(l=(1.0, 2.0), w=(0.5, 1.0), vgs=lut.Sweep(0.3, 0.6, 0.1), vds=lut.Sweep(0.1, 0.6, 0.5),
                    vbs=(-0.2, 0.3))
    shared = lut.sweep("sg13_lv_pmos", "typ", 27.0, 1.0, grid, tmp_path / "shared")
    for finger, width in enumerate(grid.w):
        alone = lut.sweep("sg13_lv_pmos", "typ", 27.0, 1.0, dataclasses.replace(grid, w=(width,)),
                          tmp_path / f"alone_{width:g}")
        for name in lut.QUANTITIES:
            assert np.array_equal(shared[name][finger], alone[name][0]), name
    assert not np.allclose(shared["id"][0], shared["id"][1], rtol=0.01)  # the widths differ per um


def test_a_vds_axis_of_two_sweeps_gives_the_values_of_one_sweep(tmp_path):
    grid = lut.Grid(l=(1.0, 2.0), w=(0.5, 1.0), vgs=lut.Sweep(0.3, 0.6, 0.1), vds=lut.Sweep(0.1, 0.6, 0.1),
                    vbs=(-0.2, 0.3))
    split = dataclasses.replace(grid, vds=lut.sweeps_of("0.1:0.2:0.1,0.4:0.6:0.2", "vds"))
    assert list(split.vds.values) == [0.1, 0.2, 0.4, 0.6]
    one = lut.sweep("sg13_lv_nmos", "ss", 125.0, 1.0, grid, tmp_path / "one")
    two = lut.sweep("sg13_lv_nmos", "ss", 125.0, 1.0, split, tmp_path / "two")
    common = [0, 1, 3, 5]
    for name in lut.QUANTITIES:
        assert np.allclose(two[name], one[name][:, :, common], rtol=1e-6, atol=0), name
    assert not np.allclose(two["id"][:, :, 2], two["id"][:, :, 3], rtol=0.01)  # the planes differ


def test_each_run_folder_has_one_thread(tables):
    folders = sorted((tables / "runs").iterdir())
    assert len(folders) == 2 * 2 * 2 * 2
    for folder in folders:
        assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
        assert (folder / "ngspice.log").is_file() and not (folder / lut.RAW).exists()


@pytest.mark.parametrize("arguments, message", [
    (["--device", "nokit_nmos"], "the devices are sg13_lv_nmos, sg13_lv_pmos"),
    (["--device", "sg13_lv_nmos", "--corners", "typ,slow"], "the corners are typ, ss, ff, sf, fs"),
    (["--device", "sg13_lv_nmos", "--corners", "typ,typ"], "each given once"),
    (["--device", "sg13_lv_nmos", "--temps", "27,125.5"], "125.5 C .* allowed are -40 to 125 C"),
    (["--device", "sg13_lv_nmos", "--temps", "-40.5,27"], "-40.5 C .* allowed are -40 to 125 C"),
    (["--device", "sg13_lv_nmos", "--temps", "warm"], "give numbers"),
    (["--device", "sg13_lv_nmos", "--vds", "0:1.2:0.025"], "vds must start above 0 V"),
    (["--device", "sg13_lv_nmos", "--vgs", "0:1.2:0.07"], "whole number"),
    (["--device", "sg13_lv_nmos", "--vds", "0.025:0.3:0.025,0.35:1.2:0.07"], "whole number"),
    (["--device", "sg13_lv_nmos", "--vds", "0.025:0.3:0.025,0.3:1.2:0.05"], "start above the stop"),
    (["--device", "sg13_lv_nmos", "--vds", "0.025:0.3:0.025,0.2:1.2:0.05"], "start above the stop"),
    (["--device", "sg13_lv_nmos", "--lengths", "0.12,1"], "0.13 um"),
    (["--device", "sg13_lv_nmos", "--widths", "0.1,1"], "0.15 um"),
    (["--device", "sg13_lv_nmos", "--widths", "1,0.5"], "rising order"),
    (["--device", "sg13_lv_nmos", "--widths", "1"], "w: .* at least two values"),
    (["--device", "sg13_lv_nmos", "--widths", "wide"], "give numbers"),
    (["--device", "sg13_lv_nmos", "--lengths", "1", "--vds", "0.6:0.6:0.025"], "l, vds: .* at least two values"),
])
def test_bad_names_and_values_write_nothing(tmp_path, arguments, message):
    result = command(*arguments, "--out", str(tmp_path / "table.nc"), "--runs", str(tmp_path / "runs"))
    assert result.returncode == 2
    assert re.search(message, result.stderr), result.stderr
    assert "nothing was written" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_the_edges_of_the_temperature_range_are_allowed():
    lut.check("sg13_lv_pmos", ["typ"], (-40.0, 125.0), lut.FULL)


@pytest.mark.parametrize("fault, message", [
    ("nan", "NaN or inf for gm"),
    ("vector", r"vector @n\.xm0\.nsg13_lv_nmos\[cggx\] is not available"),
    ("section", "mos_nokit|ngspice exited"),
])
def test_a_failed_run_fails_the_command_and_keeps_the_old_table(tmp_path, fault, message):
    out = tmp_path / "table.nc"
    out.write_text("the table of an earlier run\n")
    env = dict(os.environ, PATH=f"{STAND_IN}{os.pathsep}{os.environ['PATH']}", LUT_FAULT=fault,
               REAL_NGSPICE=shutil.which("ngspice"))
    result = command("--device", "sg13_lv_nmos", "--corners", "typ", "--temps", "27", "--lengths", "1,2",
                     "--widths", "0.5,1", "--vds", "0.6:0.625:0.025", "--vbs", "0:0.1:0.05", "--out", str(out),
                     "--runs", str(tmp_path / "runs"), env=env)
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(message, result.stderr), result.stderr
    assert re.search("sg13_lv_nmos_typ_27C_l[12]", result.stderr), result.stderr
    assert out.read_text() == "the table of an earlier run\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["runs", "table.nc"]


def test_a_cut_raw_file_fails(tmp_path):
    with pytest.raises(RunError, match="no raw file"):
        lut.read_raw(tmp_path / "missing.raw")
    folder = tmp_path / "run"
    lut.sweep("sg13_lv_nmos", "typ", 27.0, 1.0, GRID, folder)
    deck = lut.deck("sg13_lv_nmos", "typ", 27.0, 1.0, GRID).replace(f"write {lut.RAW}", "write kept.raw")
    ngspice.run_text("kept.spice", deck, folder)
    whole = (folder / "kept.raw").read_bytes()
    assert len(lut.read_raw(folder / "kept.raw")) == len(GRID.vbs)
    (folder / "cut.raw").write_bytes(whole[:-8])
    with pytest.raises(RunError, match="cut short"):
        lut.read_raw(folder / "cut.raw")
    (folder / "garbled.raw").write_bytes(b"Title: nothing\n" + whole[2000:4000])
    with pytest.raises(RunError):
        lut.read_raw(folder / "garbled.raw")


def test_a_table_with_one_length_fails_when_opened(tables, tmp_path):
    with xarray.open_dataset(tables / "sg13_lv_nmos.nc", engine="h5netcdf") as dataset:
        dataset.sel(l=[1.0]).to_netcdf(tmp_path / "one.nc", engine="h5netcdf")
    with pytest.raises(lut.LutError, match="one.nc: l has one value"):
        lut.Table(tmp_path / "one.nc")


def test_a_table_without_the_width_axis_fails_when_opened(tables, tmp_path):
    with xarray.open_dataset(tables / "sg13_lv_nmos.nc", engine="h5netcdf") as dataset:
        dataset.sel(w=1.0, drop=True).to_netcdf(tmp_path / "old.nc", engine="h5netcdf")
    with pytest.raises(lut.LutError, match="old.nc: the table has no finger-width axis w.*rebuild it"):
        lut.Table(tmp_path / "old.nc")


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(lut.LutError, match="no such table"):
        lut.Table(tmp_path / "none.nc")
    (tmp_path / "garbled.nc").write_text("not a table\n")
    with pytest.raises(lut.LutError, match="garbled.nc"):
        lut.Table(tmp_path / "garbled.nc")


def test_the_plot_writes_its_curves(tables, tmp_path):
    from analogsizer import lutplot

    shutil.copy(tables / "sg13_lv_pmos.nc", tmp_path)
    written = lutplot.curves(tmp_path / "sg13_lv_pmos.nc", "analogsizer lut --device sg13_lv_pmos --plot")
    assert [path.name for path in written] == ["sg13_lv_pmos_gmid.png", "sg13_lv_pmos_ft.png",
                                               "sg13_lv_pmos_gmb.png", "sg13_lv_pmos_width.png",
                                               "sg13_lv_pmos_curves.png"]
    assert all(path.read_bytes()[:4] == b"\x89PNG" for path in written)


# one lookup of every quantity, with its mask

def test_one_lookup_gives_what_the_single_lookups_give(tables):
    table = lut.Table(tables / "sg13_lv_pmos.nc")
    point = (np.array([0.8, 0.9]), 0.7, 0.55, 0.61, 0.25)
    found = table.lookup(*point)
    assert found.inside.all() and found.id.shape == (2, 2, 2)
    assert found.gm == pytest.approx(table.gm_id(*point) * table.id_w(*point), rel=1e-12)
    assert found.gds == pytest.approx(table.gds_id(*point) * table.id_w(*point), rel=1e-12)
    assert found.gmb_id == pytest.approx(table.gmb_id(*point), rel=1e-12)
    assert found.cgg == pytest.approx(table.cgg_w(*point), rel=1e-12)
    parts = table.drain_parts(*point)
    for name in ("cgd", "cdd", "cgdol", "cjd"):
        assert getattr(found, name) == pytest.approx(parts[name], rel=1e-9), name


def test_each_element_can_be_looked_up_at_its_own_corner(tables):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    gates = np.array([[0.45, 0.5], [0.55, 0.6]])  # (corner, temp)
    own = table.lookup(1.0, 0.7, gates, 0.6, 0.3, per_corner=True)
    every = table.lookup(1.0, 0.7, gates, 0.6, 0.3)
    assert own.id.shape == (2, 2) and every.id.shape == (2, 2, 2, 2)
    for c in range(2):
        for t in range(2):
            assert own.gm[c, t] == pytest.approx(every.gm[c, t, c, t], rel=1e-12)
    population = table.lookup(1.0, 0.7, gates + np.linspace(0, 0.05, 7)[:, None, None], 0.6, 0.3, per_corner=True)
    assert population.id.shape == (7, 2, 2)
    with pytest.raises(lut.LutError, match="2 corners by 2 temperatures"):
        table.lookup(1.0, 0.7, np.full((2, 3), 0.5), 0.6, 0.3, per_corner=True)


@pytest.mark.parametrize("where", [0, 4, 9])
def test_a_point_off_the_table_is_masked_and_the_rest_are_given(tables, where):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    bulk = np.full(10, 0.3)
    bulk[where] = 0.55
    found = table.lookup(1.0, 0.7, 0.5, 0.6, bulk)
    assert np.isnan(found.id[where]).all() and (found.reason[where] == 5).all()
    kept = np.delete(np.arange(10), where)
    assert found.inside[kept].all() and np.isfinite(found.gds[kept]).all()
    with pytest.raises(lut.OutsideTable, match="M3A \\(sg13_lv_nmos\\): vbs = 0.55 V .* at every corner") as caught:
        found.require(name="M3A")
    assert caught.value.axis == "vbs"


def test_a_masked_element_at_its_own_corner_names_that_corner(tables):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    drain = np.array([[0.6, 0.61], [0.62, 0.7]])
    found = table.lookup(1.0, 0.7, 0.5, drain, 0.3, per_corner=True)
    assert found.inside.tolist() == [[True, True], [True, False]]
    with pytest.raises(lut.OutsideTable, match="M2A \\(sg13_lv_nmos\\): vds = 0.7 V .* at ff and 125 C"):
        found.require(name="M2A")


def test_an_empty_lookup_gives_nothing(tables):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    found = table.lookup(1.0, 0.7, np.array([]), 0.6, 0.3)
    assert found.id.shape == (0, 2, 2) and found.inside.shape == (0, 2, 2)
    with pytest.raises(lut.LutError, match="nothing to solve"):
        lut.solve(lambda x: (x, np.ones_like(x), np.zeros(x.shape, dtype=np.int8)), np.array([]), np.array([]))


def test_a_nan_in_a_plane_masks_the_lookups_beside_it(tables, tmp_path):
    with xarray.open_dataset(tables / "sg13_lv_nmos.nc", engine="h5netcdf") as dataset:
        dataset = dataset.load()
    dataset["gm"].loc[dict(corner="ff", temp=125.0, l=1.0, w=1.0, vgs=0.5, vds=0.6, vbs=0.3)] = np.nan
    dataset.to_netcdf(tmp_path / "nan.nc", engine="h5netcdf")
    table = lut.Table(tmp_path / "nan.nc")
    found = table.lookup(1.0, 0.8, 0.5, 0.6, np.array([0.3, 0.4]))
    assert found.reason[0].tolist() == [[0, 0], [0, lut.UNDEFINED]]
    assert np.isnan(found.gm[0, 1, 1]) and np.isnan(found.id[0, 1, 1]) and found.inside[1].all()
    with pytest.raises(lut.LutError, match="not positive or a stored value is NaN .* at ff and 125 C"):
        table.gm_id(1.0, 0.8, 0.5, 0.6, 0.3)


def test_the_masked_inverse_along_vgs(tables):
    table = lut.Table(tables / "sg13_lv_nmos.nc")
    wanted = np.array([12.0, 60.0, 15.0])
    found = table.vgs_at("gm_id", wanted, 1.0, 0.7, 0.6, np.array([0.3, 0.3, 0.55]))
    assert found.reason[:, 0, 0].tolist() == [0, lut.NO_ZERO, 5]
    assert np.isnan(found.vgs[1:]).all()
    assert table.gm_id(1.0, 0.7, found.vgs[0, 1, 0], 0.6, 0.3)[1, 0] == pytest.approx(12.0, rel=1e-6)
    own = table.vgs_at("id_w", np.array([[1e-6, 2e-6], [3e-6, -1.0]]), 1.0, 0.7, 0.6, 0.3, per_corner=True)
    assert own.inside.tolist() == [[True, True], [True, False]]
    assert table.id_w(1.0, 0.7, own.vgs[1, 0], 0.6, 0.3)[1, 0] == pytest.approx(3e-6, rel=1e-6)


# the vectorised solve

def cube(target, counted=None):
    """x^3 - target with its slope, masked where x leaves -1 to 2."""
    def function(x):
        if counted is not None:
            counted.append(np.size(x))
        reason = np.where((x < -1) | (x > 2), 3, 0).astype(np.int8)
        return x ** 3 - target, 3 * x ** 2, reason
    return function


@pytest.mark.parametrize("low, high", [(-1.0, 2.0), (2.0, -1.0)])
def test_the_solve_finds_each_zero_from_either_end(low, high):
    target = np.array([0.001, 1.0, 5.0, 7.999])
    found = lut.solve(cube(target), low, high)
    assert found.inside.all()
    assert found.x == pytest.approx(np.cbrt(target), abs=1e-7)
    assert found.evaluations < 20


def test_the_solve_takes_secant_steps_without_a_slope():
    function = cube(np.array([0.001, 1.0, 7.999]))
    found = lut.solve(lambda x: (function(x)[0], None, function(x)[2]), -1.0, 2.0)
    assert found.inside.all()
    assert found.x == pytest.approx(np.cbrt([0.001, 1.0, 7.999]), abs=1e-7)
    assert found.evaluations < 60


def test_a_bracket_without_a_zero_is_masked_alone():
    target = np.array([1.0, 9.0, 0.5])  # 9 is above 2^3
    found = lut.solve(cube(target), -1.0, 2.0)
    assert found.reason.tolist() == [0, lut.NO_ZERO, 0]
    assert np.isnan(found.x[1]) and found.x[[0, 2]] == pytest.approx(np.cbrt([1.0, 0.5]), abs=1e-7)


def test_an_element_whose_lookup_is_masked_during_the_solve_is_masked_alone():
    def function(x):
        reason = np.where((x > 0.9) & (x < 1.1) & (np.arange(3) == 1), 5, 0).astype(np.int8)
        return x - np.array([0.5, 1.0, 1.5]), np.ones(3), reason
    found = lut.solve(function, 0.0, 2.0)
    assert found.reason.tolist() == [0, 5, 0]
    assert found.x[[0, 2]] == pytest.approx([0.5, 1.5])


def test_a_solve_out_of_steps_is_masked():
    found = lut.solve(cube(np.array([2.0])), -1.0, 2.0, steps=1)
    assert found.reason.tolist() == [lut.UNSETTLED] and np.isnan(found.x).all()


def test_a_nan_residual_is_never_a_zero():
    def function(x):
        return np.where((x > 0.4) & (x < 0.9), np.nan, x - 0.7), np.ones_like(x), np.zeros(x.shape, np.int8)
    found = lut.solve(function, np.array([0.0, 0.0]), np.array([1.0, 0.3]))
    assert found.reason.tolist() == [lut.UNDEFINED, lut.NO_ZERO] and np.isnan(found.x).all()
