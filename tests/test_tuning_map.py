import numpy as np
import pytest

from hopline import tuning_map


def tuning(reference="rppd", low_v=1.2, high_v=0.3):
    return {"core": {"tuning": {"k": 10.0, "ratio_top": 2.0, "k_load": 8.0, "reference": reference,
                                "reference_w_um": 1.0, "reference_l_um": 20.0, "rbias_ohm": 5000.0,
                                "vvar_map_low_v": low_v, "vvar_map_high_v": high_v}}}


def swept(ref_ohm=5000.0, pair_a=0.0):
    """M2's gm rising as 10 mS/V from VCTRL 0, and V(X) equal to VCTRL; M2 carries the tuning source's current
    and the pair's, and its gm follows its own current as 10 mS/V times sqrt(ids / 1 mA)."""
    vctrl = np.linspace(0.0, 1.2, 241)
    out = {name: 1.0 for name in tuning_map.SWEEP_PASSIVES}
    m2_ids_a = 1e-3 * vctrl ** 2
    out.update({"ref_ohm": ref_ohm, "vctrl_v": vctrl, "m2.gm_s": 0.01 * vctrl, "vx_v": vctrl.copy(),
                "m2.ids_a": m2_ids_a, "tune.ids_a": m2_ids_a - pair_a})
    return out


def varactor_f(vgb_v):
    # not even in vgb, so that a swapped sign reads another value
    return (100 + 40 * vgb_v + 50 * vgb_v ** 2) * 1e-15


def with_varactor(ref_ohm=5000.0):
    """A varactor swept over -1 to 1 V in 0.1 V steps."""
    out = swept(ref_ohm)
    out["varactor_vgb_v"] = np.linspace(-1.0, 1.0, 21)
    out["varactor_f"] = varactor_f(out["varactor_vgb_v"])
    out["varactor_damping_ohm"] = 120.0
    return out


@pytest.mark.parametrize("low_v, high_v", [(1.2, 0.3), (0.3, 1.2)])
def test_vvar_is_linear_between_the_levels_and_held_outside(low_v, high_v):
    found = tuning_map.vvar_v(tuning(low_v=low_v, high_v=high_v), [0.0, 0.3, 0.45, 0.6, 0.9, 1.2])
    step = high_v - low_v
    expected = [low_v, low_v, low_v + step / 4, low_v + step / 2, high_v, high_v]
    assert found == pytest.approx(expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("ref_ohm", [4000.0, 8000.0])
def test_the_pin_reference_is_rbias_whatever_the_rppd_reads(ref_ohm):
    assert tuning_map.reference_ohm(tuning("pin"), {"ref_ohm": ref_ohm}) == 5000.0


def test_the_rppd_reference_is_the_swept_rppd():
    assert tuning_map.reference_ohm(tuning("rppd"), {"ref_ohm": 4000.0}) == 4000.0


def test_the_pin_map_follows_no_corner():
    sz = tuning("pin")
    vctrl_a, vvar_a = tuning_map.map_at(sz, swept(4000.0), [0.3, 0.6, 0.9])
    vctrl_b, vvar_b = tuning_map.map_at(sz, swept(8000.0), [0.3, 0.6, 0.9])
    assert vctrl_a == vctrl_b
    assert vvar_a == vvar_b
    # k / rbias is 2 mS at the low end, 4 mS at the high end, on 10 mS/V
    assert vctrl_a == pytest.approx([0.2, 0.3, 0.4], rel=1e-9)


def test_the_rppd_map_scales_as_one_over_r():
    sz = tuning("rppd")
    vctrl_a, _ = tuning_map.map_at(sz, swept(4000.0), [0.3, 0.6, 0.9])
    vctrl_b, _ = tuning_map.map_at(sz, swept(8000.0), [0.3, 0.6, 0.9])
    assert vctrl_a == pytest.approx([2 * v for v in vctrl_b], rel=1e-9)
    assert tuning_map.gm_targets_s(sz, tuning_map.reference_ohm(sz, swept(4000.0)), 0.3) == pytest.approx(2.5e-3, rel=1e-9, abs=0)


@pytest.mark.parametrize("pair_a", [0.0, 10e-6])
def test_the_map_holds_m2s_own_gm_whatever_the_pair_takes_through_it(pair_a):
    """k / rbias is 2 mS at the low end, at VCTRL 0.2 V, where M2 carries 40 uA; the tuning source carries the
    rest of it once the pair has its share."""
    sz = tuning("pin")
    (vctrl,), _ = tuning_map.map_at(sz, swept(pair_a=pair_a), [0.3])
    assert vctrl == pytest.approx(0.2, rel=1e-9)
    assert tuning_map.pair_share(swept(pair_a=pair_a), [vctrl]) == pytest.approx([pair_a / 40e-6], abs=1e-3)


def gm_curve(gm_ms):
    """M2's gm over VCTRL 0.2 to 1.2 V in 0.1 V steps; it starts at the pair's share, not at zero."""
    vctrl = np.linspace(0.2, 1.2, len(gm_ms))
    return {"vctrl_v": vctrl, "m2.gm_s": np.array(gm_ms) * 1e-3, "m2.ids_a": vctrl * 1e-3,
            "tune.ids_a": vctrl * 1e-3 - 0.1e-3}


RISING_MS = [1, 2, 3, 4, 5, 6, 7, 8, 7.5, 7, 6.5]


@pytest.mark.parametrize("target_ms, inside", [
    (1.0 * (1 + 1e-6), True), (1.0 * (1 - 1e-6), False),
    (8.0 * (1 - 1e-6), True), (8.0 * (1 + 1e-6), False),
])
def test_a_gm_target_just_past_each_end_of_the_rising_curve(target_ms, inside):
    if inside:
        (vctrl,) = tuning_map.vctrl_for(gm_curve(RISING_MS), [target_ms * 1e-3])
        assert vctrl == pytest.approx(0.2 + (target_ms - 1) * 0.1, abs=1e-6)
    else:
        with pytest.raises(ValueError, match="gm target .* is outside"):
            tuning_map.vctrl_for(gm_curve(RISING_MS), [target_ms * 1e-3])


def test_a_target_under_the_pairs_own_gm_is_out_of_reach():
    """Under the pair's share the tuning source would have to carry a negative current."""
    with pytest.raises(ValueError, match="outside 1.0000 to"):
        tuning_map.vctrl_for(gm_curve(RISING_MS), [0.5e-3])


DIPPING_MS = [1, 3, 2, 3.5, 4, 5, 6, 7, 8, 7, 6]


@pytest.mark.parametrize("target_ms", [2.5, 2.9])
def test_a_target_that_the_gm_meets_twice_before_its_peak_fails(target_ms):
    with pytest.raises(tuning_map.TrialError, match="falls and rises again"):
        tuning_map.vctrl_for(gm_curve(DIPPING_MS), [target_ms * 1e-3])


def test_a_target_above_the_dip_is_read_on_the_last_rise():
    """The pair gives way as the tuning source starts, so M2's gm can dip at the sweep's start."""
    assert tuning_map.vctrl_for(gm_curve(DIPPING_MS), [3.2e-3, 5.5e-3]) == pytest.approx([0.48, 0.75], abs=1e-9)


@pytest.mark.parametrize("column", ["m2.gm_s", "vctrl_v"])
def test_a_sweep_with_no_gm_or_vctrl_fails(column):
    curve = gm_curve(RISING_MS)
    del curve[column]
    with pytest.raises(tuning_map.TrialError, match=f"no column {column}"):
        tuning_map.vctrl_for(curve, [5e-3])


@pytest.mark.parametrize("column", ["tune.ids_a", "m2.ids_a"])
def test_the_pair_share_with_no_current_column_fails(column):
    curve = gm_curve(RISING_MS)
    del curve[column]
    with pytest.raises(tuning_map.TrialError, match=f"no column {column}"):
        tuning_map.pair_share(curve, [0.5])


def test_op_at_reads_the_varactor_between_grid_points():
    # V(X) 0.45 V, VVAR 0.8 V: -0.35 V, between the points at -0.4 and -0.3 V
    op = tuning_map.op_at(with_varactor(), 0.45, 0.8)
    expected = (varactor_f(-0.4) + varactor_f(-0.3)) / 2
    # abs=0 throughout, since approx's default abs of 1e-12 is a whole picofarad
    assert op["varactor_f"] == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("vctrl_v, vvar_v, inside", [
    (0.2 + 1e-6, 1.2, True),
    (0.2 - 1e-6, 1.2, False),
    (1.0 - 1e-6, 0.0, True),
    (1.0 + 1e-6, 0.0, False),
])
def test_op_at_fails_just_past_the_varactor_sweep(vctrl_v, vvar_v, inside):
    if inside:
        found = tuning_map.op_at(with_varactor(), vctrl_v, vvar_v)["varactor_f"]
        assert found == pytest.approx(varactor_f(vctrl_v - vvar_v), rel=1e-4, abs=0)
    else:
        with pytest.raises(tuning_map.TrialError, match="outside its sweep"):
            tuning_map.op_at(with_varactor(), vctrl_v, vvar_v)


def test_op_at_with_a_varactor_and_no_vvar_fails():
    with pytest.raises(tuning_map.TrialError, match="needs VVAR"):
        tuning_map.op_at(with_varactor(), 0.5)


def test_op_at_without_a_varactor_needs_no_vvar():
    assert "varactor_f" not in tuning_map.op_at(swept(), 0.5)
