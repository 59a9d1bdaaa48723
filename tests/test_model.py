"""Tests of the small-signal model: the coefficients against a nodal solve of Fig. 2 and Table I, Re and Im,
test (6), bands."""
from fractions import Fraction

import numpy as np
import pytest
import sympy as sp

from hopline import model, model_coefficients, model_derive
from hopline.model import GyratorParams

# Unequal gm1, gm2, gout1, gout2 and unequal capacitances of the two devices, so that an index swap shows.
P = GyratorParams(gm1=5.0e-3, gm2=7.0e-3, gout1=0.2e-3, gout2=0.4e-3, cin1=120e-15, cin2=30e-15,
                  cout1=25e-15, cout2=40e-15, cgd1=45e-15, cgd2=60e-15, rf=8000.0)
SWAPPED = GyratorParams(gm1=P.gm2, gm2=P.gm1, gout1=P.gout2, gout2=P.gout1, cin1=P.cin1, cin2=P.cin2,
                        cout1=P.cout1, cout2=P.cout2, cgd1=P.cgd1, cgd2=P.cgd2, rf=P.rf)
CAPS_SWAPPED = GyratorParams(gm1=P.gm1, gm2=P.gm2, gout1=P.gout1, gout2=P.gout2, cin1=P.cin2, cin2=P.cin1,
                             cout1=P.cout2, cout2=P.cout1, cgd1=P.cgd2, cgd2=P.cgd1, rf=P.rf)
F_HZ = np.array([1e6, 0.3e9, 1.0e9, 1.7e9, 3.1e9, 7.0e9])
NAMES = ("a0", "a1", "a2", "b0", "b1", "b2", "b3")


def nodal_matrix(p, s):
    """Admittance matrix of Fig. 2 (nodes X, Y, Z), as the architecture's section 4 draws it."""
    g = 1 / p.rf
    return np.array([
        # X: Cin1 (M1) to ground, Cgd1 to Y, Cin2 (M2) to Z, Cout2 and gout2 to ground, gm2 (vZ - vX) in
        [s * p.cin1 + s * p.cgd1 + s * p.cin2 + s * p.cout2 + p.gout2 + p.gm2, -s * p.cgd1, -s * p.cin2 - p.gm2],
        # Y: Cgd1 to X, Cout1 and gout1 to ground, gm1 vX drawn out, Rf to Z
        [-s * p.cgd1 + p.gm1, s * p.cgd1 + s * p.cout1 + p.gout1 + g, -g],
        # Z: Rf to Y, Cgd2 to ground, Cin2 to X
        [-s * p.cin2, -g, g + s * p.cgd2 + s * p.cin2],
    ], dtype=complex)


def zin_nodal(p, f_hz):
    out = []
    for f in np.atleast_1d(f_hz):
        y = nodal_matrix(p, 2j * np.pi * f)
        out.append(np.linalg.solve(y, np.array([1, 0, 0], dtype=complex))[0])
    return np.array(out)


def table_i(gm1, gm2, gout1, gout2, cin, cout, cgd, rf):
    """The gyrator paper's Table I, for two devices of equal Cin, Cout and Cgd."""
    a2 = rf * (cgd + cin) * (cgd + cout)
    a1 = rf * gout1 * (cgd + cin) + 2 * cgd + cin + cout
    a0 = gout1
    b3 = rf * (2 * cgd**2 * (cin + cout) + cin**2 * (cgd + cout) + cout**2 * (cgd + cin) + 4 * cgd * cin * cout)
    b2 = (rf * (cgd * (gm1 * (cgd + cin) + gm2 * (cgd + cout))
                + gout1 * (cgd * cin + (cgd + cin) * (cgd + cin + cout))
                + gout2 * (cgd + cin) * (cgd + cout))
          + 3 * (cgd * cin + cin * cout + cgd * cout) + cgd**2 + cin**2 + cout**2)
    b1 = (rf * gout1 * (gout2 * (cgd + cin) + gm2 * cgd)
          + gm1 * (cgd + cin) + gm2 * (cgd + cout)
          + gout1 * (cgd + 2 * cin + cout) + gout2 * (2 * cgd + cin + cout))
    b0 = gout1 * gout2 + gm1 * gm2 + gout1 * gm2
    return (a0, a1, a2), (b0, b1, b2, b3)


def random_params(rng):
    """Each figure drawn log-uniformly over a decade and a half around the core's, the two devices apart."""
    def draw(centre):
        return centre * 10 ** rng.uniform(-0.75, 0.75)
    return GyratorParams(gm1=draw(6e-3), gm2=draw(6e-3), gout1=draw(3e-4), gout2=draw(6e-4), cin1=draw(100e-15),
                         cin2=draw(100e-15), cout1=draw(30e-15), cout2=draw(30e-15), cgd1=draw(40e-15),
                         cgd2=draw(40e-15), rf=draw(5e3))


RANDOM = [random_params(np.random.default_rng(seed)) for seed in range(40)]


@pytest.mark.parametrize("p", [P, SWAPPED, CAPS_SWAPPED])
def test_zin_by_1_equals_the_nodal_solve(p):
    assert np.allclose(model.zin(p, F_HZ), zin_nodal(p, F_HZ), rtol=1e-9, atol=0)


def test_zin_equals_the_nodal_solve_at_random_unequal_devices():
    for p in RANDOM:
        assert np.allclose(model.zin(p, F_HZ), zin_nodal(p, F_HZ), rtol=1e-9, atol=0), p


def test_swapped_devices_give_another_zin():
    assert not np.allclose(model.zin(SWAPPED, F_HZ), model.zin(P, F_HZ), rtol=1e-3)


def test_swapping_the_two_devices_capacitances_gives_another_zin():
    moved = np.abs(model.zin(CAPS_SWAPPED, F_HZ[1:]) / model.zin(P, F_HZ[1:]) - 1)
    assert np.all(moved > 0.01)
    for p in RANDOM[:10]:
        swapped = GyratorParams(gm1=p.gm1, gm2=p.gm2, gout1=p.gout1, gout2=p.gout2, cin1=p.cin2, cin2=p.cin1,
                                cout1=p.cout2, cout2=p.cout1, cgd1=p.cgd2, cgd2=p.cgd1, rf=p.rf)
        z, z_swapped = model.zin(p, [1.7e9]), model.zin(swapped, [1.7e9])
        assert np.allclose(z_swapped, zin_nodal(swapped, [1.7e9]), rtol=1e-9, atol=0)
        assert abs(z_swapped[0] / z[0] - 1) > 1e-3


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


@pytest.mark.parametrize("p", [P, SWAPPED, CAPS_SWAPPED] + RANDOM[:5])
def test_each_coefficient_equals_the_nodal_derivation(p):
    a, b = model.coefficients(p)
    assert np.allclose(a, _poly_from_nodal(p, "num", 2), rtol=1e-9, atol=0)
    assert np.allclose(b, _poly_from_nodal(p, "den", 3), rtol=1e-9, atol=0)


EQUAL = dict(gm1=Fraction(5, 1000), gm2=Fraction(7, 1000), gout1=Fraction(2, 10000), gout2=Fraction(4, 10000),
             cin=Fraction(70, 10**15), cout=Fraction(25, 10**15), cgd=Fraction(45, 10**15), rf=Fraction(8000))


@pytest.mark.parametrize("swap", [False, True])
def test_equal_devices_give_table_i_exactly(swap):
    e = dict(EQUAL)
    if swap:
        e["gm1"], e["gm2"], e["gout1"], e["gout2"] = e["gm2"], e["gm1"], e["gout2"], e["gout1"]
    # rational arithmetic, so that the two agree to the last digit or not at all
    p = GyratorParams.equal(**e)
    assert model.coefficients(p) == table_i(**e)


def test_table_i_is_not_symmetric_in_gm1_and_gm2():
    e = dict(EQUAL)
    swapped = dict(e, gm1=e["gm2"], gm2=e["gm1"])
    assert model.coefficients(GyratorParams.equal(**e)) != table_i(**swapped)


def test_equal_devices_give_table_i_for_every_value():
    v = {name: sp.Symbol(name, positive=True) for name in ("gm1", "gm2", "gout1", "gout2", "cin", "cout", "cgd", "rf")}
    a, b = model.coefficients(GyratorParams.equal(**v))
    want_a, want_b = table_i(**v)
    for got, want in zip(a + b, want_a + want_b):
        assert sp.expand(got - want) == 0


def test_the_committed_coefficients_are_the_derivation():
    v = model_derive.symbols()
    derived = model_derive.derive()
    a, b = model_coefficients.coefficients(*(v[name] for name in model_derive.PARAMETERS))
    for name, got in zip(NAMES, a + b):
        assert sp.expand(got - derived[name]) == 0, name


def test_the_committed_file_is_what_its_generator_writes():
    path = model_derive.__file__.replace("model_derive.py", "model_coefficients.py")
    with open(path) as committed:
        assert committed.read() == model_derive.module_text()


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


@pytest.mark.parametrize("p, c_eff_f", [
    # Rf open, X sees Cin1 + Cout2 + Cgd1 in series with Cout1 + Cin2 in series with Cgd2:
    # 120 + 40 + 45 * 25 / 70 + 30 * 60 / 90 = 160 + 16.0714 + 20 = 196.0714 fF
    (P, 196.0714e-15),
    # the same with the two devices' capacitances swapped: 30 + 25 + 60 * 40 / 100 + 120 * 45 / 165
    # = 55 + 24 + 32.7273 = 111.7273 fF
    (CAPS_SWAPPED, 111.7273e-15),
])
def test_zin_far_above_the_band_against_a_hand_calculation(p, c_eff_f):
    (_, _, a2), (_, _, _, b3) = model.coefficients(p)
    assert b3 / a2 == pytest.approx(c_eff_f, rel=1e-6)
    f_hz = 1e13
    z = model.zin(p, [f_hz])[0]
    assert z.imag == pytest.approx(-1 / (2 * np.pi * f_hz * c_eff_f), rel=1e-3)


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

