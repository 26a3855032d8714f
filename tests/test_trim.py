import pytest

from panbrix import sinc3, trim
from panbrix.loop import IdealLoop


def linear_reader(offset_ohm):
    """Exact densities: the residual arm change is offset + (code - 64)/4."""
    return lambda code: 0.5 + (offset_ohm + (code - 64) / 4) / 40


@pytest.mark.parametrize("offset, code", [(0.0, 64), (-12.0, 112), (12.0, 16), (7.5, 34), (-7.5, 94), (0.1, 64), (0.2, 63), (-0.2, 65)])
def test_search_rounds_to_nearest(offset, code):
    result = trim.search(linear_reader(offset))
    assert result.code == code
    assert len(result.reads) == 7
    assert abs(offset + (result.code - 64) / 4) <= 0.125 + 1e-12


def test_search_sign():
    # a positive bridge offset needs a code below mid-scale
    assert trim.search(linear_reader(3.0)).code < 64
    assert trim.search(linear_reader(-3.0)).code > 64


def test_search_pins_outside_span():
    assert trim.search(linear_reader(17.0)).code == 0
    assert trim.search(linear_reader(-17.0)).code == 127


def test_first_read_is_mid_scale():
    result = trim.search(linear_reader(0.0))
    assert result.reads[0][0] == 64


def test_ideal_loop_density():
    loop = IdealLoop()
    bits = loop.run(0.3, 4000)
    assert bits.mean() == pytest.approx(0.65, abs=2e-3)
    loop.reset()
    assert loop.run(-0.3, 4000).mean() == pytest.approx(0.35, abs=2e-3)


def test_ideal_loop_read_through_sinc3():
    loop = IdealLoop()
    loop.run(0.1, 200)
    read = sinc3.read(loop.run(0.1, sinc3.length(512)), 512)
    assert read == pytest.approx(0.55, abs=5e-4)


def test_search_on_ideal_loop():
    offset = 5.3
    loop = IdealLoop()

    def read(code):
        return sinc3.read(loop.run((offset + (code - 64) / 4) / 20, sinc3.length(512)), 512)

    result = trim.search(read)
    assert result.code == round(64 - 4 * offset)


def test_loop_rejects_bad_input():
    with pytest.raises(ValueError):
        IdealLoop().run(1.0, 10)
    with pytest.raises(ValueError):
        IdealLoop(a1=3.0)


@pytest.mark.parametrize("offset, code", [(0.124, 64), (0.126, 63), (-0.124, 64), (-0.126, 65)])
def test_search_either_side_of_half_step(offset, code):
    assert trim.search(linear_reader(offset)).code == code
