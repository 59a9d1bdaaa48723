"""Tests of the small-signal model: Table I against a nodal solve of Fig. 2, Re and Im, test (6), bands."""
import numpy as np
import pytest

from hopline import model
from hopline.model import GyratorParams

# Unequal gm1, gm2 and gout1, gout2 everywhere, so that an index swap shows.
P = GyratorParams(gm1=5.0e-3, gm2=7.0e-3, gout1=0.2e-3, gout2=0.4e-3,
                  cin=70e-15, cout=25e-15, cgd=45e-15, rf=8000.0)
SWAPPED = GyratorParams(gm1=P.gm2, gm2=P.gm1, gout1=P.gout2, gout2=P.gout1,
                        cin=P.cin, cout=P.cout, cgd=P.cgd, rf=P.rf)
F_HZ = np.array([1e6, 0.3e9, 1.0e9, 1.7e9, 3.1e9, 7.0e9])


def nodal_matrix(p, s):
    """Admittance matrix of Fig. 2 (nodes X, Y, Z), as the architecture's section 4 draws it."""
    g = 1 / p.rf
    return np.array([
        # X: Cin (M1) to ground, Cgd to Y, Cin (M2) to Z, Cout and gout2 to ground, gm2 (vZ - vX) in
        [s * p.cin + s * p.cgd + s * p.cin + s * p.cout + p.gout2 + p.gm2, -s * p.cgd, -s * p.cin - p.gm2],
        # Y: Cgd to X, Cout and gout1 to ground, gm1 vX drawn out, Rf to Z
        [-s * p.cgd + p.gm1, s * p.cgd + s * p.cout + p.gout1 + g, -g],
        # Z: Rf to Y, Cgd to ground, Cin to X
        [-s * p.cin, -g, g + s * p.cgd + s * p.cin],
    ], dtype=complex)


def zin_nodal(p, f_hz):
    out = []
    for f in np.atleast_1d(f_hz):
        y = nodal_matrix(p, 2j * np.pi * f)
        out.append(np.linalg.solve(y, np.array([1, 0, 0], dtype=complex))[0])
    return np.array(out)


def test_zin_by_1_equals_the_nodal_solve():
    assert np.allclose(model.zin(P, F_HZ), zin_nodal(P, F_HZ), rtol=1e-9, atol=0)


def test_swapped_devices_give_another_zin():
    assert np.allclose(model.zin(SWAPPED, F_HZ), zin_nodal(SWAPPED, F_HZ), rtol=1e-9, atol=0)
    assert not np.allclose(model.zin(SWAPPED, F_HZ), model.zin(P, F_HZ), rtol=1e-3)


def _poly_from_nodal(p, which, degree):
    """Numerator (cofactor) or denominator (determinant) of Zin times Rf, fitted at real s points."""
    scale = 1e10
    t = np.array([-2.0, -1.0, 0.5, 1.0, 2.0])[: degree + 1]
    vals = []
    for tk in t:
        y = nodal_matrix(p, tk * scale).real
        vals.append((np.linalg.det(y[1:, 1:]) if which == "num" else np.linalg.det(y)) * p.rf)
    c = np.linalg.solve(np.vander(t, degree + 1, increasing=True), np.array(vals))
    return c / scale ** np.arange(degree + 1)


@pytest.mark.parametrize("p", [P, SWAPPED])
def test_each_coefficient_equals_the_nodal_derivation(p):
    a, b = model.coefficients(p)
    assert np.allclose(a, _poly_from_nodal(p, "num", 2), rtol=1e-9, atol=0)
    assert np.allclose(b, _poly_from_nodal(p, "den", 3), rtol=1e-9, atol=0)


def test_re_and_im_by_4_and_5_equal_zin_by_1():
    re, im = model.re_im(P, F_HZ)
    z = model.zin(P, F_HZ)
    assert np.allclose(re, z.real, rtol=1e-12, atol=1e-12)
    assert np.allclose(im, z.imag, rtol=1e-12, atol=1e-12)


def test_zin_at_dc_against_a_hand_calculation():
    # a0 = gout1 = 0.2 mS
    # b0 = gout1 gout2 + gm1 gm2 + gout1 gm2 = 0.2e-3 * 0.4e-3 + 5e-3 * 7e-3 + 0.2e-3 * 7e-3
    #    = 8.0e-8 + 3.5e-5 + 1.4e-6 = 3.648e-5 S^2
    # Zin(0) = 0.2e-3 / 3.648e-5 = 5.48246 Ohm
    (a0, _, _), (b0, _, _, _) = model.coefficients(P)
    assert a0 == pytest.approx(0.2e-3, rel=1e-12)
    assert b0 == pytest.approx(3.648e-5, rel=1e-12)
    assert model.zin(P, [0.0])[0].real == pytest.approx(5.48246, rel=1e-5)


def test_series_l_and_r():
    f = np.array([1.0e9])
    lh, r = model.series_lr(P, f)
    z = zin_nodal(P, f)[0]
    assert r[0] == pytest.approx(z.real, rel=1e-9)
    assert lh[0] == pytest.approx(z.imag / (2 * np.pi * 1e9), rel=1e-9)


@pytest.mark.parametrize("re, im, want", [
    (-1e-6, +1e-6, True),
    (+1e-6, +1e-6, False),
    (-1e-6, -1e-6, False),
    (+1e-6, -1e-6, False),
    (0.0, +1e-6, False),
    (-1e-6, 0.0, False),
])
def test_condition_6_just_past_each_limit(re, im, want):
    assert bool(model.holds(re, im)) is want


def test_band_edges_where_re_crosses_last_at_the_low_edge_and_first_at_the_high_edge():
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    re = np.array([+1.0, -1.0, -1.0, -1.0, +3.0])    # crosses 0 at 1.5 and 4.25
    im = np.array([+1.0, +1.0, +1.0, +1.0, +1.0])
    assert model.bands(f, re, im) == [(1.5, 4.25)]


def test_band_edge_picks_the_later_crossing_at_the_low_edge_in_both_orders():
    f = np.array([1.0, 2.0, 3.0])
    # Re crosses at 1.25, Im at 1.75: the band starts at 1.75
    assert model.bands(f, [1.0, -3.0, -3.0], [-3.0, 1.0, 1.0])[0][0] == pytest.approx(1.75)
    # Im crosses at 1.25, Re at 1.75: the band starts at 1.75
    assert model.bands(f, [3.0, -1.0, -1.0], [-1.0, 3.0, 3.0])[0][0] == pytest.approx(1.75)


def test_band_edge_picks_the_earlier_crossing_at_the_high_edge_in_both_orders():
    f = np.array([1.0, 2.0, 3.0])
    # Re crosses at 2.25, Im at 2.75: the band ends at 2.25
    assert model.bands(f, [-1.0, -1.0, 3.0], [1.0, 3.0, -1.0])[0][1] == pytest.approx(2.25)
    # Im crosses at 2.25, Re at 2.75: the band ends at 2.25
    assert model.bands(f, [-1.0, -3.0, 1.0], [1.0, 1.0, -3.0])[0][1] == pytest.approx(2.25)


def test_bands_just_past_the_limits_on_a_grid():
    f = np.array([1.0, 2.0, 3.0, 4.0])
    assert model.bands(f, [1e-6, -1e-6, -1e-6, 1e-6], [1e-6] * 4) == [(1.5, 3.5)]
    assert model.bands(f, [-1e-6] * 4, [-1e-6, 1e-6, 1e-6, -1e-6]) == [(1.5, 3.5)]
    assert model.bands(f, [1e-6] * 4, [1e-6] * 4) == []
    assert model.bands(f, [-1e-6] * 4, [-1e-6] * 4) == []


def test_two_bands_and_bands_at_the_grid_ends():
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    re = np.array([-1.0, 1.0, 1.0, -1.0, -1.0])
    im = np.ones(5)
    assert model.bands(f, re, im) == [(1.0, 1.5), (3.5, 5.0)]


@pytest.mark.parametrize("f, re, im", [
    ([1.0, 2.0], [1.0], [1.0, 1.0]),
    ([2.0, 1.0], [1.0, 1.0], [1.0, 1.0]),
    ([1.0, 2.0], [np.nan, 1.0], [1.0, 1.0]),
    ([1.0], [1.0], [1.0]),
])
def test_bands_refuse_garbled_input(f, re, im):
    with pytest.raises(ValueError):
        model.bands(f, re, im)


def test_the_paper_like_case_has_a_band():
    f = np.logspace(8, 10.3, 3000)
    re, im = model.re_im(P, f)
    found = model.bands(f, re, im)
    assert found, "no band where (6) holds"
    lo, hi = found[0]
    mid = np.sqrt(lo * hi)
    r, i = model.re_im(P, [mid])
    assert r[0] < 0 < i[0]

