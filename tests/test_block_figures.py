import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import block_figures  # noqa: E402

VDD = 0.7
SLOPE = 0.75e9  # V/s, 0.75 mV a ps


def level(width_ps):
    """Integrator voltage after a slot of width_ps, falling from vdd."""
    return VDD - SLOPE * width_ps * 1e-12


def frames(offset_ps=2.0, step_ps=0.8, dec_narrower=0.0, dec_wider=0.7):
    """The five measured frames of the PWC run for a level with a known offset and trim step."""
    return {
        "va1": level(500 + offset_ps), "vb1": level(500), "dec1": 0.0,
        "va2": level(450 + offset_ps), "vb2": level(500), "dec2": dec_narrower,
        "va3": level(550 + offset_ps), "vb3": level(500), "dec3": dec_wider,
        "va4": level(500 + offset_ps), "vb4": level(500 + 16 * step_ps), "dec4": 0.0,
        "va5": level(500 + offset_ps), "vb5": level(500 - 16 * step_ps), "dec5": 0.7,
    }


def test_pwc_figures_of_a_known_level():
    figures = block_figures.pwc_figures(frames(), VDD)
    assert figures["slope"] == pytest.approx(SLOPE)
    assert figures["offset"] == pytest.approx(2e-12, abs=1e-16)
    assert figures["trim_step"] == pytest.approx(0.8e-12, abs=1e-16)
    assert figures["sign"] == 1


def test_pwc_offset_keeps_its_sign():
    assert block_figures.pwc_figures(frames(offset_ps=-3.0), VDD)["offset"] == pytest.approx(-3e-12, abs=1e-16)


def test_pwc_sign_reads_both_orders():
    assert block_figures.pwc_figures(frames(dec_narrower=0.0, dec_wider=0.7), VDD)["sign"] == 1
    assert block_figures.pwc_figures(frames(dec_narrower=0.7, dec_wider=0.0), VDD)["sign"] == -1


@pytest.mark.parametrize("narrower, wider", [(0.7, 0.7), (0.0, 0.0)])
def test_pwc_sign_fails_when_dec_ignores_the_width(narrower, wider):
    with pytest.raises(ValueError):
        block_figures.pwc_figures(frames(dec_narrower=narrower, dec_wider=wider), VDD)


def test_pwc_figures_reject_garbled_runs():
    values = frames()
    del values["vb4"]
    with pytest.raises(ValueError):
        block_figures.pwc_figures(values, VDD)
    with pytest.raises(ValueError):
        block_figures.pwc_figures(frames() | {"va2": float("nan")}, VDD)
    # frames 2 and 3 the wrong way round
    swapped = frames()
    swapped["va2"], swapped["va3"] = swapped["va3"], swapped["va2"]
    with pytest.raises(ValueError):
        block_figures.pwc_figures(swapped, VDD)
    # a trim that moves the wrong way
    with pytest.raises(ValueError):
        block_figures.pwc_figures(frames(step_ps=-0.8), VDD)


def test_dither_step_is_a_seventh_of_the_spread():
    assert block_figures.dither_step_s(10.0e-12, 17.0e-12) == pytest.approx(1.0e-12)
    assert block_figures.dither_step_s(10.0e-12, 13.5e-12) == pytest.approx(0.5e-12)


@pytest.mark.parametrize("low, high", [(17.0e-12, 10.0e-12), (10.0e-12, 10.0e-12), (0.0, 1e-9),
                                       (float("nan"), 1e-12), (None, 1e-12)])
def test_dither_step_rejects_bad_delays(low, high):
    with pytest.raises(ValueError):
        block_figures.dither_step_s(low, high)
