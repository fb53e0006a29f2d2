import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("capm_shield", ROOT / "layout" / "capm_shield.py")
capm_shield = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(capm_shield)

TECH = """extract
 planeorder dwell 	0
 planeorder metal3 	1
 planeorder metal4 	2
 planeorder metal5 	3
 planeorder cap1       4
 planeorder cap2       5

 height allm3 2.7 0.8
"""


def test_plane_order_puts_each_mim_plane_between_its_metals(tmp_path):
    kit, out = tmp_path / "kit.tech", tmp_path / "out.tech"
    kit.write_text(TECH)
    capm_shield.plane_order(str(kit), str(out))
    order = [line.split()[1] for line in out.read_text().splitlines() if "planeorder" in line]
    assert order == ["dwell", "metal3", "cap1", "metal4", "cap2", "metal5"]
    assert "height allm3 2.7 0.8" in out.read_text()


def test_plane_order_fails_without_the_mim_plane(tmp_path):
    kit = tmp_path / "kit.tech"
    kit.write_text(TECH.replace(" planeorder cap1       4\n", ""))
    with pytest.raises(SystemExit):
        capm_shield.plane_order(str(kit), str(tmp_path / "out.tech"))


def netlist(path, lines):
    path.write_text(".subckt frontend pix crefdrv vss\n" + "\n".join(lines) + "\n.ends\n")
    return str(path)


def test_scale_takes_each_pin_pair_to_the_shielded_total(tmp_path):
    kit = netlist(tmp_path / "kit.spice", ["C0 pix crefdrv 3f", "C1 crefdrv pix 1f", "C2 pix VSUBS 2f"])
    shield = netlist(tmp_path / "shield.spice", ["C0 pix crefdrv 1f", "C1 pix VSUBS 2f"])
    signoff = netlist(tmp_path / "signoff.spice",
                      ["C10 pix crefdrv 2f", "C11 pix crefdrv 2f", "C12 pix vss 2f", "C13 x1_a pix 5f"])
    out = tmp_path / "out.spice"
    capm_shield.scale(kit, shield, signoff, str(out))
    caps = {w[0]: capm_shield.value(w[3]) for w in (l.split() for l in out.read_text().splitlines())
            if w and w[0].startswith("C")}
    assert caps["C10"] + caps["C11"] == pytest.approx(1e-15, rel=1e-6, abs=0)   # 4 fF scaled by 1/4
    assert caps["C12"] == pytest.approx(2e-15, rel=1e-6, abs=0)                 # VSUBS is vss, ratio 1
    assert caps["C13"] == pytest.approx(5e-15, rel=1e-6, abs=0)                 # inner net left alone


def test_scale_fails_on_an_unreadable_value(tmp_path):
    kit = netlist(tmp_path / "kit.spice", ["C0 pix crefdrv 3x"])
    with pytest.raises(ValueError):
        capm_shield.totals(kit)
