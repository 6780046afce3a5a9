import pytest

from lazcell.geometry import Rect, check_grid, snap


@pytest.mark.parametrize("value_um, nm", [
    (0.0026, 5),
    (0.0024, 0),
    (1.2374, 1235),
    (1.2376, 1240),
    (-1.2376, -1240),
    (0.212, 210),
    (2.0, 2000),
])
def test_snap(value_um, nm):
    assert snap(value_um) == nm


def test_check_grid():
    assert check_grid(215) == 215
    assert check_grid(-10) == -10
    with pytest.raises(ValueError, match="212 nm is off the 5 nm grid"):
        check_grid(212)


@pytest.mark.parametrize("corners", [(0, 0, 1.0, 5), (0, 0, 5, 2.5), (0, "0", 5, 5)])
def test_rect_rejects_non_integers(corners):
    with pytest.raises(TypeError):
        Rect(*corners)


@pytest.mark.parametrize("corners", [(10, 0, 0, 5), (0, 10, 5, 0)])
def test_rect_rejects_negative_size(corners):
    with pytest.raises(ValueError, match="negative size"):
        Rect(*corners)


def test_rect_from_um():
    assert Rect.from_um(0, -0.1, 0.26, 0.2374) == Rect(0, -100, 260, 235)
    assert Rect(0, 0, 0, 0).width == 0


def test_around():
    assert Rect.around(0, 0, 260, 260) == Rect(-130, -130, 130, 130)

    # odd multiples of the grid put the extra 5 nm above and to the right
    box = Rect.around(100, 50, 255, 265)
    assert box == Rect(-25, -80, 230, 185)
    assert (box.width, box.height) == (255, 265)
    assert box.on_grid() is box


def test_centre_stays_on_grid():
    for low in range(-50, 55, 5):
        for high in range(low, low + 55, 5):
            box = Rect(low, low, high, high)
            for centre in (box.cx, box.cy):
                assert centre % 5 == 0
                assert abs(2 * centre - (low + high)) <= 5
                assert low <= centre <= high

    assert Rect(0, 0, 5, 15).cx == 0
    assert Rect(0, 0, 5, 15).cy == 5
    assert Rect(-5, -15, 0, 0).cx == -5
    assert Rect(-5, -15, 0, 0).cy == -10
