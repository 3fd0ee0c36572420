import math
import re
import sys
from pathlib import Path

import pytest

from analogsizer import lut, ngspice, sizes

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import stage1_hand as hand  # noqa: E402

TABLES = ROOT / "build" / "lut"
LOOKUPS = ("id_w", "gm_id", "gmb_id", "gds_id", "cgg_w", "cgd_w", "cdd_w", "ft")
FREQUENCY_HZ = 1e6  # of the AC capacitance runs


@pytest.fixture(scope="module")
def full():
    """The full tables that make lut builds, opened once."""
    opened = {}

    def table(device):
        path = TABLES / f"{device}.nc"
        if not path.is_file():
            pytest.fail(f"{path} is missing; make lut builds it, and make test runs it first")
        if device not in opened:
            opened[device] = lut.Table(path)
        return opened[device]

    return table


def single_finger(device, corner, temp, l, w, vgs, vds, vbs, control, gate_ac=0):
    """A deck of one single-finger device at one bias, in the table's sense (pMOS nodes below its source)."""
    sign = lut.DEVICES[device]
    return "\n".join([
        f"* one finger of {device}, {w:g}/{l:g} um",
        f".lib cornerMOSlv.lib {lut.CORNERS[corner]}",
        f".temp {temp:g}",
        f"XM0 d g 0 b {device} w={w:g}u l={l:g}u ng=1",
        f"VD d 0 dc {sign * vds:g} ac 0",
        f"VG g 0 dc {sign * vgs:g} ac {gate_ac:g}",
        f"VB b 0 {sign * vbs:g}",
        ".control",
        *control,
        ".endc",
        ".end",
        ""])


def op_values(device, names):
    """Control lines of an op run that print PSP's quantities of XM0 under their own names."""
    return ["op", *(f"let {name} = {lut.vector(device, 0, name)}" for name in names),
            *(f"print {name}" for name in names)]


def operating_point(folder, device, corner, temp, l, w, vgs, vds, vbs):
    """Every lookup of the table, from an op run of the same single finger: the second simulation."""
    text = single_finger(device, corner, temp, l, w, vgs, vds, vbs, op_values(device, lut.SAVED))
    psp = ngspice.figures(ngspice.run_text("op.spice", text, folder), folder, lut.SAVED)
    ids = psp["ids"]
    cgg = psp["cgg"] + psp["cgsol"] + psp["cgdol"] + psp["lp_cgbov"]
    return {"id_w": ids / w, "gm_id": psp["gm"] / ids, "gmb_id": psp["gmb"] / ids, "gds_id": psp["gds"] / ids,
            "cgg_w": cgg / w, "cgd_w": (psp["cgd"] + psp["cgdol"]) / w,
            "cdd_w": (psp["cdd"] + psp["cgdol"] + psp["cjd"]) / w, "ft": psp["gm"] / (2 * math.pi * cgg)}


def looked_up(table, corner, temp, point):
    c, t = table.corners.index(corner), table.temps.index(temp)
    return {name: float(getattr(table, name)(*point)[c, t]) for name in LOOKUPS}


def misses(found, wanted, tolerance):
    """{quantity: relative error} of every quantity off by more than tolerance."""
    errors = {name: found[name] / wanted[name] - 1 for name in wanted}
    return {name: error for name, error in errors.items() if abs(error) > tolerance}


# AC measurement at a node of the grid, so that it holds the stored capacitances to the device's currents.
AC_POINT = (1.0, 1.0, 0.6, 0.6, 0.2)  # l, w, vgs, vds, vbs


def ac_capacitances(folder, device, point):
    """cgg, cgd and cdd of one finger from the imaginary parts of its gate and drain currents: the gate driven
    first, then the drain, with every other node held by its source."""
    control = [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
               "let cgg_ac = -imag(i(vg)) / (2 * pi * real(frequency))",
               "print cgg_ac",
               "alter vg ac = 0",
               "alter vd ac = 1",
               f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
               "let cgd_ac = imag(i(vg)) / (2 * pi * real(frequency))",
               "let cdd_ac = -imag(i(vd)) / (2 * pi * real(frequency))",
               "print cgd_ac cdd_ac"]
    text = single_finger(device, "typ", 27.0, *point, control, gate_ac=1)
    values = ngspice.figures(ngspice.run_text("ac.spice", text, folder), folder, ["cgg_ac", "cgd_ac", "cdd_ac"])
    return {name[:-3]: value for name, value in values.items()}


@pytest.mark.parametrize("device", lut.DEVICES)
def test_capacitances_match_the_ac_currents_of_one_finger(full, tmp_path, device):
    table = full(device)
    w = AC_POINT[1]
    found = {"cgg": table.cgg_w(*AC_POINT)[0, 1] * w, "cgd": table.cgd_w(*AC_POINT)[0, 1] * w,
             "cdd": table.cdd_w(*AC_POINT)[0, 1] * w}
    assert table.corners[0] == "typ" and table.temps[1] == 27.0
    measured = ac_capacitances(tmp_path / device, device, AC_POINT)
    for name, value in measured.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def unity_gain_frequency(folder, device, point):
    """The frequency where the drain's AC current over the gate's falls to one, with the drain held."""
    control = ["ac dec 100 1e5 1e12",
               "let gain = abs(i(vd) / i(vg))",
               "meas ac f_unity when gain = 1 fall = 1",
               "print f_unity"]
    text = single_finger(device, "typ", 27.0, *point, control, gate_ac=1)
    output = ngspice.run_text("ft.spice", text, folder)
    return ngspice.figures(output, folder, ["f_unity"])["f_unity"]


def current_gain_of_one(folder, device, point):
    """gm / (2 pi sqrt(cgg^2 - cdg^2)) from the op run: where |gm - j w cdg| equals w cgg."""
    names = ("gm", "cgg", "cgsol", "cgdol", "lp_cgbov", "cdg")
    text = single_finger(device, "typ", 27.0, *point, op_values(device, names))
    values = ngspice.figures(ngspice.run_text("op.spice", text, folder), folder, names)
    gm, cgg, cgsol, cgdol, cgbov, cdg = (values[name] for name in names)
    whole, drain = cgg + cgsol + cgdol + cgbov, cdg + cgdol
    return gm / (2 * math.pi * math.sqrt(whole ** 2 - drain ** 2))


@pytest.mark.parametrize("device", lut.DEVICES)
def test_ft_is_where_the_current_gain_falls_to_one(full, tmp_path, device):
    table = full(device)
    found = table.ft(*AC_POINT)[0, 1]
    measured = unity_gain_frequency(tmp_path / device, device, AC_POINT)
    assert found == pytest.approx(measured, rel=0.10)
    assert 1e8 < measured < 1e11

    # The table's fT leaves out the drain's capacitive current, which accounts for the rest of the gap.
    assert measured == pytest.approx(current_gain_of_one(tmp_path / "op", device, AC_POINT), rel=0.005)


def stage_devices(values, vdd, vcm):
    """(name, device, l, finger width, fingers in the figures, bias) of M1, M2 and one M3 unit of the first
    stage at the hand run's operating point, with the hand run's ids, gm, gmb and gds of the whole device."""
    v1, v1n = values["v1"], values["v1"] - values["v1_split"]
    whole = {name: {"ids": values[f"i{k}"], "gm": values[f"gm{k}"], "gmb": values[f"gmb{k}"],
                    "gds": values[f"gds{k}"]} for k, name in ((1, "M1"), (2, "M2"), (3, "M3"))}
    drawn = sizes.read(hand.SIZES)
    m1, m2, m3 = (drawn[name] for name in ("M1A", "M2A", "M3A"))
    # the hand run sums M3's unit instances
    whole["M3"] = {name: value / m3.units for name, value in whole["M3"].items()}
    return [
        ("M1", m1.model, m1.l, m1.finger_w, m1.w, (vdd - values["vbp"], vdd - v1, vdd - vcm), whole["M1"]),
        ("M2", m2.model, m2.l, m2.finger_w, m2.w, (v1, v1, v1), whole["M2"]),
        ("M3", m3.model, m3.l, m3.finger_w, m3.w, (v1n, v1, v1n), whole["M3"]),
    ]


@pytest.fixture(scope="module")
def stage_point(tmp_path_factory):
    corner = next(row for row in hand.corners(hand.LIMITS) if row[0] == "tt_27")
    values = hand.run_corners(only=["tt_27"], build=tmp_path_factory.mktemp("stage1_hand"), jobs=1)["tt_27"]
    vcm = float(re.search(r"vcm=([0-9.]+)", hand.DECK.read_text()).group(1))
    return stage_devices(values, corner[3], vcm)


def whole_device(table, l, w, width, bias):
    point = (l, w, *bias)
    ids = table.id_w(*point)[0, 1] * width
    return {"ids": ids, "gm": table.gm_id(*point)[0, 1] * ids, "gmb": table.gmb_id(*point)[0, 1] * ids,
            "gds": table.gds_id(*point)[0, 1] * ids}


@pytest.mark.parametrize("name", ["M1", "M2", "M3"])
def test_the_stage_devices_at_their_finger_widths_match_the_hand_run(full, stage_point, name):
    _, device, l, w, width, bias, wanted = next(row for row in stage_point if row[0] == name)
    table = full(device)
    assert table.corners[0] == "typ" and table.temps[1] == 27.0
    found = whole_device(table, l, w, width, bias)
    for quantity, value in wanted.items():
        assert found[quantity] == pytest.approx(value, rel=0.02), quantity


def test_a_table_of_five_micron_fingers_alone_would_miss_m2_and_m3(full, stage_point):
    """The width axis matters here: at 5 um fingers the lookups of M2 and M3 are off by more than 5 %."""
    for _, device, l, w, width, bias, wanted in stage_point[1:]:
        found = whole_device(full(device), l, 5.0, width, bias)
        assert abs(found["ids"] / wanted["ids"] - 1) > 0.05


# Off the grid on every axis: both devices, forward and reverse bulk bias, widths between the nodes, and every
# corner at the three temperatures. (device, corner, temp, l, w, vgs, vds, vbs)
PROBES = [
    ("sg13_lv_nmos", "typ", 27.0, 0.8, 0.34, 0.4125, 0.6125, 0.25),
    ("sg13_lv_nmos", "typ", 27.0, 7.5, 0.31, 0.3875, 0.3875, 0.35),
    ("sg13_lv_nmos", "ss", -40.0, 1.2, 0.7, 0.5375, 0.8875, -0.25),
    ("sg13_lv_nmos", "ss", 125.0, 0.3, 1.4, 0.6125, 0.2375, -0.45),
    ("sg13_lv_nmos", "ff", -40.0, 2.5, 3.2, 0.3125, 0.4125, 0.15),
    ("sg13_lv_nmos", "ff", 125.0, 4.0, 0.4, 0.4625, 1.0375, 0.45),
    ("sg13_lv_nmos", "sf", 27.0, 0.42, 4.0, 0.7125, 0.1125, -0.05),
    ("sg13_lv_nmos", "sf", 125.0, 1.8, 0.8, 0.9375, 0.6625, 0.55),
    ("sg13_lv_nmos", "fs", -40.0, 6.5, 0.45, 0.3625, 0.5375, 0.35),
    ("sg13_lv_nmos", "fs", 27.0, 0.6, 2.5, 0.5625, 1.1375, -0.55),
    ("sg13_lv_nmos", "typ", 125.0, 0.2, 0.6, 0.8125, 0.3125, -0.15),
    ("sg13_lv_nmos", "typ", -40.0, 3.5, 1.7, 0.2875, 0.1875, 0.05),
    ("sg13_lv_nmos", "typ", 27.0, 0.16, 4.5, 0.7125, 0.1125, -0.175),
    ("sg13_lv_nmos", "ss", 27.0, 8.0, 0.9, 0.4875, 0.4625, 0.25),
    ("sg13_lv_pmos", "typ", 27.0, 2.2, 4.5, 0.6375, 0.3125, 0.35),
    ("sg13_lv_pmos", "typ", 27.0, 1.2, 0.37, 0.5125, 0.6125, 0.25),
    ("sg13_lv_pmos", "ss", -40.0, 0.9, 0.65, 0.7125, 0.9125, -0.35),
    ("sg13_lv_pmos", "ss", 125.0, 0.3, 1.3, 0.4625, 0.2125, 0.45),
    ("sg13_lv_pmos", "ff", -40.0, 4.5, 2.8, 0.5375, 0.4875, -0.15),
    ("sg13_lv_pmos", "ff", 125.0, 0.22, 0.42, 0.8875, 1.0625, 0.15),
    ("sg13_lv_pmos", "sf", -40.0, 7.0, 0.32, 0.4375, 0.5625, 0.55),
    ("sg13_lv_pmos", "sf", 27.0, 0.6, 1.6, 0.9625, 0.1375, -0.45),
    ("sg13_lv_pmos", "fs", 125.0, 1.4, 3.6, 0.3375, 0.7875, 0.05),
    ("sg13_lv_pmos", "fs", 27.0, 0.45, 0.75, 0.6625, 0.3625, -0.55),
    ("sg13_lv_pmos", "typ", -40.0, 2.8, 0.55, 1.0875, 0.8375, -0.05),
    ("sg13_lv_pmos", "typ", 125.0, 6.0, 1.1, 0.3875, 0.6875, 0.45),
    # Long fingers at the knee of saturation just above 0.5 V, where the VDS step grows from 25 to 50 mV.
    ("sg13_lv_nmos", "typ", 27.0, 9.0, 1.1, 0.7625, 0.525, 0.05),
    ("sg13_lv_pmos", "typ", 27.0, 9.0, 0.9, 0.7125, 0.575, -0.05),
    # Fingers between the kit's least width and 0.3 um
    ("sg13_lv_nmos", "typ", 27.0, 0.6, 0.2, 0.4375, 0.3625, 0.15),
    ("sg13_lv_nmos", "ss", 125.0, 2.5, 0.17, 0.5625, 0.6625, -0.35),
    ("sg13_lv_nmos", "ff", -40.0, 8.0, 0.26, 0.3375, 0.2125, 0.45),
    ("sg13_lv_nmos", "fs", 27.0, 0.3, 0.22, 0.7875, 0.1375, -0.15),
    ("sg13_lv_pmos", "typ", 27.0, 4.0, 0.18, 0.5375, 0.4375, -0.25),
    ("sg13_lv_pmos", "sf", 125.0, 1.2, 0.24, 0.6875, 0.9375, 0.35),
    ("sg13_lv_pmos", "ff", -40.0, 0.42, 0.28, 0.8125, 0.2875, -0.45),
    ("sg13_lv_pmos", "ss", 27.0, 7.0, 0.16, 0.4125, 0.3875, 0.05),
]
# A point that misses by more than 1 % on any quantity stays in as a listed miss, with its misses against the op
# run of the full tables built at the commit that added it. Points 7, 19 and 24 met 1 % on the tables of commit
# 0a6ece5, whose VDS axis stepped 25 mV throughout, and miss on the coarser VDS axis above 0.5 V.
LISTED_MISSES = {
    2: "id/W -1.06 %, from the L step (-0.75 % alone) and the VGS step (-0.41 %)",
    3: "id/W -1.92 %, gds/id +1.89 %, fT -1.62 %, cgd/W +1.31 %; the L step from 0.25 to 0.35 um alone gives the "
       "id/W miss",
    6: "id/W -1.42 %, from the L step (-0.80 % alone) and the VDS step at 0.1125 V in the linear region (-0.66 %)",
    7: "cdd/W +1.30 %, cgd/W +1.26 %, in the 50 mV VDS step from 0.65 to 0.7 V",
    11: "id/W -1.04 %, from the VGS step near threshold (-1.40 % alone) and the L step (-0.73 %), against +1.36 % "
        "from the width step",
    12: "id/W -2.85 %, fT -1.69 %, gm/id +1.46 %, between the two shortest lengths 0.13 and 0.18 um (id/W -2.04 % "
        "from L alone)",
    14: "cdd/W +1.16 %, from the VDS step at the knee of saturation (0.3125 V) and the L step",
    15: "gds/id -1.26 %, from the width step from 0.3 to 0.5 um (-1.47 % alone)",
    17: "cdd/W +1.01 %, from several axes together (the VBS step alone +0.57 %)",
    19: "gds/id +1.21 %, in the 100 mV VDS step from 1.0 to 1.1 V",
    24: "gds/id +2.09 %, cgd/W +1.71 %, cdd/W +1.21 %, in the 100 mV VDS step from 0.8 to 0.9 V",
    26: "cdd/W +6.15 %, cgd/W +5.87 %, gds/id +4.26 %, at the knee in the 50 mV VDS step from 0.5 to 0.55 V",
    28: "id/W +1.54 %, fT +1.14 %, from the width step from 0.15 to 0.3 um (+3.77 % alone), against -1.23 % from "
        "the L step",
    30: "gds/id +12.14 %, cdd/W +10.48 %, cgd/W +8.39 %, fT -1.23 %, cgg/W +1.17 %, at the knee of an 8 um finger "
        "(VDSsat 0.199 V), from the VDS step (gds/id +5.25 % alone), the width step (+3.39 %) and the VGS step "
        "(+1.82 %)",
    31: "id/W +2.79 %, fT +2.57 %, from the width step from 0.15 to 0.3 um (+5.85 % alone), against -1.01 % from "
        "the L step",
    32: "gds/id -4.82 %, id/W -2.21 %, from the width step from 0.15 to 0.3 um (gds/id -5.03 %, id/W -1.59 % alone)",
    33: "id/W -2.16 %, gds/id +1.85 %, fT -1.52 %, gmb/id -1.36 %, from the width step from 0.15 to 0.3 um (id/W "
        "-1.84 %, gmb/id -1.56 % alone)",
    35: "id/W -4.67 %, gds/id -4.45 %, fT -2.01 %, cgg/W -1.99 %, from the width step from 0.15 to 0.3 um (id/W "
        "-3.54 % alone) and the VGS step (-0.95 %)",
}


def cases(points, listed):
    for index, point in enumerate(points):
        name = f"{index:02d}-{point[0][-4:]}-{point[1]}-{point[2]:g}C"
        marks = ([pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed miss: {listed[index]}")]
                 if index in listed else [])
        yield pytest.param(point, id=name, marks=marks)


@pytest.mark.parametrize("probe", list(cases(PROBES, LISTED_MISSES)))
def test_a_lookup_off_the_grid_matches_an_operating_point(full, tmp_path, probe):
    device, corner, temp, *point = probe
    found = looked_up(full(device), corner, temp, point)
    wanted = operating_point(tmp_path, device, corner, temp, *point)
    assert not misses(found, wanted, 0.01), misses(found, wanted, 0.01)


def grid_nodes(axis):
    nodes = getattr(lut.FULL, axis)
    return nodes.values if isinstance(nodes, (lut.Sweep, lut.Sweeps)) else nodes


def off_grid(axis, value):
    return min(abs(node - value) for node in grid_nodes(axis)) > 1e-6


def test_the_probes_lie_off_the_grid_on_every_axis():
    assert len(PROBES) >= 36
    for device, corner, temp, *point in PROBES:
        for axis, value in zip(lut.LOOKUP_AXES, point):
            assert off_grid(axis, value), (axis, value)
    for device in lut.DEVICES:
        bulk = [probe[-1] for probe in PROBES if probe[0] == device]
        assert min(bulk) < 0 < max(bulk)
        assert {probe[1] for probe in PROBES if probe[0] == device} == set(lut.CORNERS)
        assert {probe[2] for probe in PROBES if probe[0] == device} == {-40.0, 27.0, 125.0}


# Single fingers of the kit's least width, which is the table's lowest w node, so that these lookups interpolate on
# the other axes alone. The first two are MT3 of the bias generator (0.15/10 um, bulk on VSS) at the operating point
# of sizing/ota_bulk_hand.py at tt_27 and ss_125, with VBS moved off the node at 0. MT3's length is the table's
# longest node. (device, corner, temp, l, vgs, vds, vbs)
NARROWEST = [
    ("sg13_lv_nmos", "typ", 27.0, 10.0, 0.544, 0.927, -0.05),
    ("sg13_lv_nmos", "ss", 125.0, 10.0, 0.649, 0.971, -0.05),
    ("sg13_lv_nmos", "typ", 27.0, 7.0, 0.4625, 0.2875, 0.05),
    ("sg13_lv_pmos", "typ", 27.0, 1.2, 0.5625, 0.4375, -0.15),
    ("sg13_lv_pmos", "sf", 125.0, 3.5, 0.4375, 0.6625, 0.25),
]
# A point that misses by more than 2 % stays in as a listed miss, with its misses against the op run.
NARROWEST_MISSES = {
    2: "gds +4.51 %, at the knee of a 7 um finger (VDSsat 0.266 V), from the VDS step (gds/id +2.52 % alone), the "
       "VGS step (+0.98 %) and the L step (+0.88 %)",
}


@pytest.mark.parametrize("point", list(cases(NARROWEST, NARROWEST_MISSES)))
def test_a_lookup_at_the_least_finger_width_matches_an_operating_point(full, tmp_path, point):
    device, corner, temp, l, *bias = point
    probe = (l, lut.MIN_WIDTH_UM, *bias)
    found = looked_up(full(device), corner, temp, probe)
    wanted = operating_point(tmp_path, device, corner, temp, *probe)

    def whole(values):
        return {"id": values["id_w"], "gm": values["gm_id"] * values["id_w"],
                "gmb": values["gmb_id"] * values["id_w"], "gds": values["gds_id"] * values["id_w"]}

    assert not misses(whole(found), whole(wanted), 0.02), misses(whole(found), whole(wanted), 0.02)


@pytest.mark.parametrize("device", lut.DEVICES)
def test_the_tables_start_at_the_least_finger_width(full, device):
    assert full(device).axes["w"][0] == lut.MIN_WIDTH_UM == 0.15


def test_the_least_width_points_lie_off_the_grid_but_for_w():
    assert {point[0] for point in NARROWEST} == set(lut.DEVICES)
    assert {point[1:3] for point in NARROWEST} > {("typ", 27.0)}
    for device, corner, temp, l, *bias in NARROWEST:
        assert off_grid("l", l) or l == grid_nodes("l")[-1], l
        for axis, value in zip(("vgs", "vds", "vbs"), bias):
            assert off_grid(axis, value), (axis, value)


# The source junction at the input pair's bias at 125 C (n-well 0.3 V above the source): the stored conductance,
# looked up between the VGS and VDS nodes, against the slope of the junction current of two op runs 10 mV apart.
JUNCTION = ("sg13_lv_pmos", "typ", 125.0, (2.0, 5.0, 0.18, 1.03, 0.3))  # device, corner, temp, (l, w, vgs, vds, vbs)
JUNCTION_STEP_V = 0.005


def test_source_junction_conductance_against_its_current(full, tmp_path):
    device, corner, temp, point = JUNCTION
    table = full(device)
    c, t = table.corners.index(corner), table.temps.index(temp)
    l, w, vgs, vds, vbs = point
    found = float(table.lookup(*point).gjs[c, t]) * w
    currents = []
    for number, step in enumerate((-JUNCTION_STEP_V, JUNCTION_STEP_V)):
        folder = tmp_path / f"op{number}"
        text = single_finger(device, corner, temp, l, w, vgs, vds, vbs + step, op_values(device, ["ijs"]))
        currents.append(ngspice.figures(ngspice.run_text("op.spice", text, folder), folder, ["ijs"])["ijs"])
    slope = abs(currents[1] - currents[0]) / (2 * JUNCTION_STEP_V)
    assert slope > 1e-9, currents
    assert found == pytest.approx(slope, rel=0.10)
