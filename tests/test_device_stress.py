"""Device netlist parsing and terminal voltage peaks."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "device_stress"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import device_stress as stress  # noqa: E402
from dulmera import measure  # noqa: E402

DRAWN = ["ptat_core", "curvature", "gain_stage", "startup"]
TOP_NODES = ["vdd", "0", "a", "b"]


def pair_devices():
    cells = stress.parse_netlists([CASES / name for name in ("schematic.spice", "extracted.spice", "top.spice")])
    return {device.path: device for device in stress.flatten(cells, "pair", TOP_NODES, "xdut")}


def transient():
    data = measure.read_wrdata(CASES / "transient.txt")
    return data["time"], data


def overstress_run():
    data = measure.read_wrdata(CASES / "overstress.txt")
    return data["time"], data


def by_device(peaks):
    return {item.device: item for item in peaks}


def test_both_netlist_styles_map():
    devices = pair_devices()
    print(sorted(devices))
    assert set(devices) == {"xdut.xa.xmp", "xdut.xa.xq1[0]", "xdut.xb.x0", "xdut.xb.x2"}
    assert devices["xdut.xa.xmp"].nodes == {"d": "b", "g": "a", "s": "xdut.xa.ns", "b": "vdd"}
    assert devices["xdut.xa.xq1[0]"].nodes == {"c": "a", "b": "a", "e": "0", "bn": "0"}
    assert devices["xdut.xb.x0"].nodes == {"d": "0", "g": "b", "s": "a", "b": "a"}
    assert devices["xdut.xb.x2"].nodes == {"c": "b", "b": "a", "e": "0", "bn": "0"}
    assert devices["xdut.xb.x0"].model == "sg13_hv_nmos"
    assert stress.probed(devices.values()) == ["a", "b", "vdd", "xdut.xa.ns"]


def test_continuation_joined():
    lines = stress.logical_lines((CASES / "schematic.spice").read_text())
    mos = [line for _, line in lines if line.startswith("XMP")]
    assert len(mos) == 1 and mos[0].endswith("ps=4.68u pd=4.68u")


def test_mos_worst_pair():
    time, data = transient()
    peaks = by_device(stress.mos_peaks(pair_devices().values(), data, time, "run"))
    assert set(peaks) == {"xdut.xa.xmp", "xdut.xb.x0"}
    assert peaks["xdut.xa.xmp"].pair == ("d", "b")
    assert peaks["xdut.xa.xmp"].volts == pytest.approx(-3.8, abs=1e-9)
    assert peaks["xdut.xa.xmp"].time == pytest.approx(1e-6)
    assert peaks["xdut.xb.x0"].pair == ("d", "g")
    assert peaks["xdut.xb.x0"].volts == pytest.approx(-3.0, abs=1e-9)
    assert peaks["xdut.xb.x0"].time == pytest.approx(0.0)


def test_gate_worst_pair():
    time, data = transient()
    peaks = by_device(stress.mos_peaks(pair_devices().values(), data, time, "run", stress.GATE_PAIRS))
    assert peaks["xdut.xa.xmp"].pair == ("g", "b")
    assert peaks["xdut.xa.xmp"].volts == pytest.approx(-2.8, abs=1e-9)
    assert peaks["xdut.xa.xmp"].time == pytest.approx(2e-6)
    peaks = by_device(stress.mos_peaks(pair_devices().values(), data, time, "run", stress.CHANNEL_PAIRS))
    assert peaks["xdut.xa.xmp"].pair == ("d", "g")
    assert peaks["xdut.xa.xmp"].volts == pytest.approx(-2.5, abs=1e-9)
    assert peaks["xdut.xa.xmp"].time == pytest.approx(1e-6)


def test_collector_peaks_signed():
    time, data = transient()
    devices = pair_devices().values()
    vce = by_device(stress.collector_peaks(devices, data, time, "run", "e"))
    vcb = by_device(stress.collector_peaks(devices, data, time, "run", "b"))
    assert vce["xdut.xb.x2"].volts == pytest.approx(3.0, abs=1e-9)
    assert vce["xdut.xb.x2"].time == pytest.approx(0.0)
    assert vce["xdut.xb.x2"].base_v == pytest.approx(1.0, abs=1e-9)
    assert vce["xdut.xa.xq1[0]"].volts == pytest.approx(2.0, abs=1e-9)
    assert vce["xdut.xa.xq1[0]"].base_v == pytest.approx(2.0, abs=1e-9)
    # the collector's largest excursion is -2.5 V, but VCB is judged as the collector rises
    assert vcb["xdut.xb.x2"].volts == pytest.approx(2.0, abs=1e-9)
    assert vcb["xdut.xb.x2"].time == pytest.approx(0.0)


@pytest.mark.parametrize("driven, volts, when", [(0.75, 3.0, 0.0), (1.5, -0.5, 1e-6)])
def test_collector_peaks_driven_base(driven, volts, when):
    time, data = transient()
    vce = by_device(stress.collector_peaks(pair_devices().values(), data, time, "run", "e", driven))
    assert vce["xdut.xb.x2"].volts == pytest.approx(volts, abs=1e-9)
    assert vce["xdut.xb.x2"].time == pytest.approx(when)
    assert vce["xdut.xb.x2"].base_v > driven


def test_collector_peaks_base_never_driven():
    time, data = transient()
    vce = by_device(stress.collector_peaks(pair_devices().values(), data, time, "run", "e", 2.5))
    assert vce == {}


def test_operating_point_vectors():
    data = {"v(a)": np.array([0.6]), "v(b)": np.array([3.5]), "v(vdd)": np.array([3.6]),
            "v(xdut.xa.ns)": np.array([3.4])}
    peaks = by_device(stress.mos_peaks(pair_devices().values(), data, None, "op"))
    assert peaks["xdut.xb.x0"].volts == pytest.approx(-3.5, abs=1e-9)
    assert peaks["xdut.xb.x0"].time is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_runs(order):
    peaks = [stress.Peak(3.0, "m1", ("d", "s"), "one", 1e-6), stress.Peak(-3.5, "m1", ("g", "b"), "two", 2e-6),
             stress.Peak(3.2, "m2", ("d", "g"), "one", 0.0)][::order]
    worst = stress.worst_per_device(peaks)
    assert [(item.device, item.run, item.volts) for item in worst] == [("m1", "two", -3.5), ("m2", "one", 3.2)]
    signed = stress.worst_per_device(peaks, signed=True)
    assert [(item.device, item.run, item.volts) for item in signed] == [("m2", "one", 3.2), ("m1", "one", 3.0)]


def test_missing_vector_fails():
    time, data = transient()
    del data["v(b)"]
    with pytest.raises(stress.StressError, match="v\\(b\\)"):
        stress.mos_peaks(pair_devices().values(), data, time, "run")


@pytest.mark.parametrize("values", [[1.0, np.nan, 0.5], [1.0, 2.0]])
def test_bad_vector_fails(values):
    time, data = transient()
    data["v(a)"] = np.array(values)
    with pytest.raises(stress.StressError):
        stress.mos_peaks(pair_devices().values(), data, time, "run")


@pytest.mark.parametrize("case", ["garbled_terminals.spice", "garbled_line.spice", "garbled_parameter.spice",
                                  "outside.spice"])
def test_garbled_netlist_fails(case):
    with pytest.raises(stress.StressError) as error:
        stress.parse_netlists([CASES / case])
    print(error.value)


def test_unknown_subcircuit_fails():
    cells = stress.parse_netlists([CASES / "unknown_cell.spice"])
    with pytest.raises(stress.StressError, match="nothing"):
        stress.flatten(cells, "bad", ["vdd", "0", "a"], "xdut")


def test_port_count_fails():
    cells = stress.parse_netlists([CASES / "schematic.spice"])
    with pytest.raises(stress.StressError, match="ports"):
        stress.flatten(cells, "mirror", ["vdd", "0", "a"], "xdut")


def test_twice_defined_fails():
    with pytest.raises(stress.StressError, match="twice"):
        stress.parse_netlists([CASES / "schematic.spice", CASES / "schematic.spice"])


def test_startup_deck_fixture():
    body, analysis = stress.startup_body("benches/startup_static.sp")
    nodes = stress.dut_nodes(body)
    assert nodes[:3] == ["vdd", "0", "vref"] and len(nodes) == 19
    assert analysis.startswith("tran ")
    assert "{vdd}" not in body and "v(xdut.vg)=3.6" in body


def test_built_macro_maps():
    paths = [ROOT / "build" / "extracted" / f"{cell}.own.spice" for cell in DRAWN]
    paths += [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("gate_rail", "slope_ladder", "value_ladder")]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, "not built: " + ", ".join(missing)
    cells = stress.parse_netlists(paths + [ROOT / "spice" / "dulmera.spice"])
    body, _ = stress.startup_body("benches/startup.sp")
    devices = stress.flatten(cells, "dulmera", stress.dut_nodes(body), "xdut")
    kinds = [device.kind for device in devices]
    print(f"{kinds.count('mos')} MOS, {kinds.count('npn')} npn13G2 on {len(stress.probed(devices))} nodes")
    assert kinds.count("mos") > 0 and kinds.count("npn") > 0
    assert "xdut.xstart.s" in {device.nodes["c"] for device in devices if device.kind == "npn"}


def test_startup_deck_ramp():
    body, analysis = stress.startup_body("benches/startup_ramp.sp", 100e-9)
    assert body.startswith(".param ramp=1e-07\n")
    assert analysis == "tran $&step $&stop"
    assert stress.dut_nodes(body) == stress.dut_nodes(stress.startup_body("benches/startup.sp")[0])
    with pytest.raises(stress.StressError, match="takes ramp"):
        stress.startup_body("benches/startup_ramp.sp")
    with pytest.raises(stress.StressError, match="has no ramp"):
        stress.startup_body("benches/startup.sp", 1e-3)


@pytest.mark.parametrize("time, values", [([0, 1, 3, 6], [0, 4, 4, 1]), ([0, 3, 5, 6], [1, 4, 4, 0])])
def test_time_beyond_edges(time, values):
    # rising edge 0.25 us above 3 V, falling edge 1 us, or mirrored, and 2 us flat at 4 V
    seconds = stress.time_beyond(np.array(time) * 1e-6, np.array(values, dtype=float) - 3.0)
    print(f"{seconds * 1e6:.4f} us above 3 V")
    assert seconds == pytest.approx(3.25e-6, rel=1e-9)


@pytest.mark.parametrize("second, expected", [([1.0, -3.0], 0.0), ([3.0, -1.0], 0.5e-6)])
def test_time_beyond_every_excess(second, expected):
    seconds = stress.time_beyond(np.array([0.0, 2e-6]), np.array([-1.0, 1.0]), np.array(second))
    assert seconds == pytest.approx(expected, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1e-6, 2e-6], [1.0, np.nan, 1.0]),
    ([0.0, 2e-6, 1e-6], [1.0, 1.0, 1.0]),
    ([0.0, 1e-6, 2e-6], [1.0, 1.0]),
    ([0.0], [1.0]),
    ([0.0, np.inf], [1.0, 1.0]),
])
def test_time_beyond_garbled_fails(time, values):
    with pytest.raises(stress.StressError):
        stress.time_beyond(np.array(time), np.array(values))


def test_over_time_channel():
    time, data = overstress_run()
    devices = pair_devices()
    rating = stress.RATINGS["channel"]
    peaks = by_device(stress.mos_peaks(devices.values(), data, time, "step", stress.CHANNEL_PAIRS))
    expected = {"xdut.xb.x0": (("d", "g"), -4.8, 4.25e-6), "xdut.xa.xmp": (("g", "s"), 4.3, 3.5e-6)}
    for path, (pair, volts, seconds) in expected.items():
        assert peaks[path].pair == pair and peaks[path].volts == pytest.approx(volts, abs=1e-9)
        assert stress.over_time(devices[path], pair, data, time, rating) == pytest.approx(seconds, rel=1e-9)


def test_over_time_driven_base():
    time, data = overstress_run()
    devices = pair_devices()
    driven = stress.RATINGS["vce_driven"]
    assert stress.over_time(devices["xdut.xb.x2"], ("c", "e"), data, time, driven) == pytest.approx(5.8e-6)
    assert stress.over_time(devices["xdut.xa.xq1[0]"], ("c", "e"), data, time, driven) == pytest.approx(5.36e-6)
    undriven = stress.Rating(1.4, "VCE", True)
    assert stress.over_time(devices["xdut.xb.x2"], ("c", "e"), data, time, undriven) == pytest.approx(8e-6)
    vcb = stress.Rating(2.0, "VCB", True)
    assert stress.over_time(devices["xdut.xb.x2"], ("c", "b"), data, time, vcb) == pytest.approx(2.4e-6)


def test_over_time_missing_vector_fails():
    time, data = overstress_run()
    del data["v(a)"]
    with pytest.raises(stress.StressError, match="v\\(a\\)"):
        stress.over_time(pair_devices()["xdut.xa.xmp"], ("g", "s"), data, time, stress.RATINGS["channel"])


def stress_runs():
    time, data = overstress_run()
    calm = {key: value * 0.9 for key, value in data.items() if key != "time"}
    point = {"v(a)": np.array([6.0]), "v(b)": np.array([5.8]), "v(vdd)": np.array([3.3]),
             "v(xdut.xa.ns)": np.array([0.0])}
    return {"step": (time, data), "calm": (time, calm), "op": (None, point)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_time_picks_worst(order):
    devices = pair_devices()
    runs = {name: run for name, run in stress_runs().items() if name != "op"}
    listed = list(devices.values())[::order]
    channel = [item for name, (time, data) in runs.items()
               for item in stress.mos_peaks(listed, data, time, name, stress.CHANNEL_PAIRS)][::order]
    seconds = stress.worst_over_time(channel, stress.RATINGS["channel"], devices, runs)
    print(f"worst channel pair beyond 3.3 V for {seconds * 1e6:.4f} us")
    assert seconds == pytest.approx(4.25e-6, rel=1e-9)

    rating = stress.RATINGS["vce_driven"]
    vce = [item for name, (time, data) in runs.items()
           for item in stress.collector_peaks(listed, data, time, name, "e", rating.driven)][::order]
    assert stress.worst_over_time(vce, rating, devices, runs) == pytest.approx(5.8e-6, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_a_code_state_timed_in_its_start(order):
    # xmp is worst at the operating point and is timed in the start where it peaks, not x0
    devices = pair_devices()
    runs = stress_runs()
    channel = [item for name, (time, data) in runs.items()
               for item in stress.mos_peaks(devices.values(), data, time, name, stress.CHANNEL_PAIRS)][::order]
    assert stress.worst_per_device(channel)[0].device == "xdut.xa.xmp"
    assert stress.worst_over_time(channel, stress.RATINGS["channel"], devices, runs) == pytest.approx(3.5e-6)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("limit, expected", [
    (3.3, [("xdut.xb.x0", 4.25e-6), ("xdut.xa.xmp", 3.5e-6)]),
    (4.5, [("xdut.xb.x0", 2.45e-6)]),
])
def test_overstress_rows(limit, expected, order):
    # every row comes from the step run, where each device peaks, and none from the operating point
    devices = pair_devices()
    runs = stress_runs()
    channel = [item for name, (time, data) in runs.items()
               for item in stress.mos_peaks(devices.values(), data, time, name, stress.CHANNEL_PAIRS)][::order]
    rows = stress.overstress(channel, stress.Rating(limit, "gate to source or drain"), devices, runs)
    for item, seconds in rows:
        print(f"{item.device} {item.run} {item.volts:+.3f} V {seconds * 1e6:.4f} us")
    assert [(item.device, item.run) for item, _ in rows] == [(device, "step") for device, _ in expected]
    assert [seconds for _, seconds in rows] == pytest.approx([seconds for _, seconds in expected], rel=1e-9)
