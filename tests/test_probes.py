from pathlib import Path

import pytest

from rxfe import probes

CASES = Path(__file__).parent / "cases"
SLICE = CASES / "mixer_extracted_slice.spice"


def cells():
    return probes.read([SLICE])[0]


def test_switch_fingers_in_either_orientation():
    found = probes.role_devices(cells(), "switch_p")
    assert found == ["@m.xdut.xmix.x0.msky130_fd_pr__nfet_01v8",
                     "@m.xdut.xmix.x1.msky130_fd_pr__nfet_01v8"]
    assert len(probes.role_devices(cells(), "switch_n")) == 1


def test_gm_device_is_not_a_switch():
    found = probes.role_devices(cells(), "mixer_gm")
    assert found == ["@m.xdut.xmix.x3.msky130_fd_pr__nfet_01v8"]


@pytest.mark.parametrize("element, group", [
    ("x0", "switches"), ("x1", "switches"), ("x2", "switches"),
    ("x5", "lo_drive"), ("x4", "lo_drive"), ("x6", "lo_drive"),
    ("x7", "if_stage"), ("x3", "gm_stage"), ("x8", "gm_stage"), ("x9", "gm_stage"),
])
def test_mixer_groups_follow_the_nets_through_a_split_resistor(element, group):
    assert probes.mixer_groups(cells())[f"xdut.xmix.{element}"] == group


def test_schematic_devices_are_found_by_the_same_rules():
    netlists = sorted(Path("build/netlist").glob("*.spice"))
    found = probes.saturated(probes.read(netlists)[0])
    assert found["xdut.xmix.xm1"] == "mixer Gm device"
    assert "xdut.xmix.xm8" not in found
    assert len({label for label in found.values()}) == len(probes.SATURATED)


def test_a_missing_block_is_an_error():
    with pytest.raises(probes.ProbeError, match="no subcircuit lna"):
        probes.saturated(cells())


def test_a_missing_role_is_an_error():
    text = SLICE.read_text().replace("GATEN", "GATEX")
    with pytest.raises(probes.ProbeError, match="gaten"):
        probes.role_devices(probes.parse([text])[0], "switch_n")


def test_garbled_instance_is_an_error():
    with pytest.raises(probes.ProbeError):
        probes.parse([".subckt mixer A B\nX9\n.ends\n"])


def test_sum_adds_every_finger():
    text = probes.role_text(cells(), "switch_p", "id", "sum")
    assert text == ("@m.xdut.xmix.x0.msky130_fd_pr__nfet_01v8[id] + "
                    "@m.xdut.xmix.x1.msky130_fd_pr__nfet_01v8[id]")


def test_command_line_fails_on_a_missing_file_or_form(capsys, tmp_path):
    assert probes.main([str(SLICE), "switch_n", "id", "list"]) == 0
    assert capsys.readouterr().out.split() == ["@m.xdut.xmix.x2.msky130_fd_pr__nfet_01v8[id]"]
    assert probes.main([str(tmp_path / "none.spice"), "switch_p", "id", "list"]) == 1
    assert probes.main([str(SLICE), "switch_p", "id", "sideways"]) == 1
    assert probes.main([str(SLICE), "switch_p", "id"]) == 2
