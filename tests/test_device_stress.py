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
