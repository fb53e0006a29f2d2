import pytest

from holvex import design


def test_mim_unit_from_area_and_edge():
    # 2 fF/um2 over (3.9 + 0.15) um squared
    assert design.MIM_UNIT == pytest.approx(32.805e-15, rel=1e-9, abs=0)
    assert design.mim_capacitance(10, 5) == pytest.approx(104.545e-15, rel=1e-9, abs=0)


def test_front_end_capacitors():
    assert design.CREF == pytest.approx(164.025e-15, rel=1e-9, abs=0)
    assert design.C2 == pytest.approx(295.245e-15, rel=1e-9, abs=0)
    assert design.CTRIM == pytest.approx(65.61e-15, rel=1e-9, abs=0)


def test_loop_coefficients():
    assert design.LOOP_A1 == pytest.approx(0.125, rel=1e-6, abs=0)
    assert design.LOOP_C2 == pytest.approx(0.3, rel=1e-6, abs=0)
    assert design.LOOP_B2 == pytest.approx(0.075, rel=1e-6, abs=0)
    assert design.LOOP_C2 == pytest.approx(design.LOOP_B2 / (2 * design.LOOP_A1), rel=1e-6, abs=0)


def test_levels():
    assert design.VX == pytest.approx(1.4, rel=1e-6, abs=0)
    assert design.VCM == 0.75
    assert design.VCMI == 0.45
    assert design.CLOCK_HZ == 512e3


def test_pixel_model():
    assert design.pixel_capacitance(2.0) == pytest.approx(200e-15, rel=1e-6, abs=0)
    assert design.pixel_capacitance(3.0) == pytest.approx(133.333e-15, rel=1e-5, abs=0)
    assert design.FULL_SCALE == pytest.approx(66.667e-15, rel=1e-5, abs=0)


def test_read_gaps_from_fractions():
    assert design.READ_GAPS_UM == pytest.approx((3.0, 2.6667, 2.4, 2.1818, 2.0), abs=1e-4)
    steps = [b - a for a, b in zip(design.READ_CAPACITANCES, design.READ_CAPACITANCES[1:])]
    assert steps == pytest.approx([16.667e-15] * 4, rel=1e-4, abs=0)
