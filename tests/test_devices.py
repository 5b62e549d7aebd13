import shutil

import klayout.db as db
import pytest

from snic import devices

PAIR = ("MA", "sg13_lv_nmos", 1.8, 0.13, 6, 1, "none")
TAIL = ("MT", "sg13_lv_nmos", 6.0, 3.0, 2, 1, "bottom")


def test_tcl_draws_each_distinct_device_once(tmp_path):
    found = devices.devices([PAIR, ("MB", *PAIR[1:]), TAIL])
    script = devices.tcl(found, tmp_path)
    assert script.count("sg13g2::sg13_lv_nmos_draw") == 2
    assert script.count("gds write") == 2
    assert "w 0.300 l 0.130 nf 6" in script
    assert "w 3.000 l 3.000 nf 2" in script
    assert "exit 1" in script
    assert found[0].cell == found[1].cell != found[2].cell


@pytest.mark.parametrize("entry, limit", [
    (("MX", "sg13_lv_nmos", 0.145, 0.13, 1, 1, "top"), "wmin of 0.15"),
    (("MX", "sg13_lv_nmos", 0.85, 0.13, 6, 1, "top"), "wmin of 0.15"),
    (("MX", "sg13_lv_pmos", 1.0, 0.125, 1, 1, "top"), "lmin of 0.13"),
    (("MX", "sg13_lv_nmos", 29.005, 1.0, 1, 1, "top"), "29 um"),
    (("MX", "sg13_lv_nmos", 1.0, 29.005, 1, 1, "top"), "29 um"),
    (("MX", "sg13_lv_nmos", 1.002, 0.13, 1, 1, "top"), "grid"),
    (("MX", "sg13_lv_nmos", 1.0, 0.13, 0, 1, "top"), "positive integer"),
    (("MX", "sg13_lv_nmos", 1.0, 0.13, 1, 1.5, "top"), "positive integer"),
])
def test_a_size_past_a_kit_limit_fails(entry, limit):
    with pytest.raises(devices.DeviceError, match=limit) as error:
        devices.device(entry)
    assert "MX" in str(error.value)


@pytest.mark.parametrize("entry", [
    ("MA", "sg13_lv_nmos", "1u", 0.13, 1, 1, "top"),
    ("MA", "sg13_lv_nmos", 1.0, 0.13, 1, 1),
    ("MA", "nokit_nmos", 1.0, 0.13, 1, 1, "top"),
    ("MA", "sg13_lv_nmos", 1.0, 0.13, 1, 1, "left"),
    ("1MA", "sg13_lv_nmos", 1.0, 0.13, 1, 1, "top"),
    "MA sg13_lv_nmos 1 0.13 1 1 top",
])
def test_a_garbled_entry_fails(entry):
    with pytest.raises(devices.DeviceError):
        devices.device(entry)


def test_a_device_named_twice_fails():
    with pytest.raises(devices.DeviceError, match="named twice"):
        devices.devices([PAIR, PAIR])


def test_sizes_are_compared_with_the_schematic(tmp_path):
    path = tmp_path / "pair.cdl"
    path.write_text(".SUBCKT pair A Y VSS\n*.PININFO A:I Y:O VSS:B\nMA Y A VSS VSS sg13_lv_nmos m=1 w=1.8u l=130n ng=6\n.ENDS\n")
    schematic = devices.read_cdl(path, "pair")
    assert schematic.ports == ["A", "Y", "VSS"]
    assert schematic.directions["Y"] == "O"
    assert devices.compare(devices.devices([PAIR]), schematic) == []
    faults = devices.compare(devices.devices([("MA", "sg13_lv_nmos", 2.4, 0.13, 6, 1, "none")]), schematic)
    assert faults and "w=2.4" in faults[0]


@pytest.mark.magic
def test_magic_writes_one_gds_per_device(tmp_path):
    assert shutil.which("magic"), "magic is not on the path"
    written = devices.build(devices.devices([("MA", "sg13_lv_nmos", 1.0, 0.13, 1, 1, "top")]), tmp_path)
    (path,) = written.values()
    layout = db.Layout()
    layout.read(str(path))
    assert layout.has_cell(path.stem)


@pytest.mark.magic
def test_a_failing_magic_run_leaves_no_gds(tmp_path):
    broken = devices.Device("MX", "nokit_nmos", 1.0, 0.13, 1, 1, "top")
    with pytest.raises(devices.DeviceError, match="magic failed"):
        devices.build([broken], tmp_path)
    assert not list(tmp_path.glob("*.gds"))
