import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import frozen  # noqa: E402

OTA_PORTS = frozen.subckt_ports((frozen.NETLISTS / "ota.spice").read_text(), "ota")
NETS = {"inp": "pix", "inn": "sumb", "sensep": "pix", "sensen": "sumb"}


def front_end_nets():
    return [NETS.get(port, f"n_{port}") for port in OTA_PORTS]


def moved_nets(ports):
    nets = front_end_nets()
    return [f"{net}_brk" if port in ports else net for port, net in zip(OTA_PORTS, nets)]


# A flat extraction in the front end's naming: the sense capacitors, the
# input pair's gate, and couplings onto cms from the summing node and from
# the pair's tail.
FLAT = [
    "x1 pix xota_cms sky130_fd_pr__cap_mim_m3_1 l=3.7 w=3.7",
    "x2 sumb xota_cms sky130_fd_pr__cap_mim_m3_1 l=3.7 w=3.7",
    "x3 xota_foldn pix xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1",
    "cw1 pix xota_cms 2.3e-15",
    "cw2 xota_cms sumb 2.2e-15",
    "cw3 xota_tail xota_cms 3.3e-15",
    "cw4 pix vss 40e-15",
]


def moved(lines, ports):
    return frozen.move_flat(lines, OTA_PORTS, front_end_nets(), moved_nets(ports))


def test_sense_capacitor_and_its_parallel_coupling_move():
    result = moved(FLAT, ("sensep",))
    assert result[0].split()[1] == "pix_brk"
    assert result[3].split()[1:3] == ["pix_brk", "xota_cms"]


def test_other_couplings_and_devices_stay():
    result = moved(FLAT, ("sensep",))
    assert result[1] == FLAT[1]
    assert result[2] == FLAT[2]
    assert result[4] == FLAT[4]
    assert result[5] == FLAT[5]
    assert result[6] == FLAT[6]


def test_coupling_written_the_other_way_round_moves():
    result = moved(FLAT, ("sensen",))
    assert result[4].split()[1:3] == ["xota_cms", "sumb_brk"]
    assert result[3] == FLAT[3]


def test_missing_sense_capacitor_fails():
    with pytest.raises(RuntimeError, match="not in the extracted netlist"):
        moved(FLAT[1:], ("sensep",))
