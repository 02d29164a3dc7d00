import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model  # noqa: E402
import sensitivity  # noqa: E402

FAST = 12.288e6


# PERTURBATION
def test_nominal_value_leaves_the_ideal_loop():
    params = model.ideal(FAST)
    for term in sensitivity.TERMS.values():
        assert sensitivity.perturbed(params, term, term.nominal) == params


def test_rc_scales_both_capacitors_and_no_resistor():
    params = model.ideal(FAST)
    moved = sensitivity.perturbed(params, sensitivity.TERMS["rc"], 1.05)
    assert moved["c1"] == pytest.approx(1.05 * params["c1"])
    assert moved["c2"] == pytest.approx(1.05 * params["c2"])
    changed = {key for key in params if moved[key] != params[key]}
    assert changed == {"c1", "c2"}


def test_ota_bandwidth_comes_with_its_gain():
    moved = sensitivity.perturbed(model.ideal(FAST), sensitivity.TERMS["fc_2"], 70.0)
    assert moved["fc_2"] == pytest.approx(70e6)
    assert moved["a0_2"] == 1000.0
    assert moved["fc_1"] == 0.0 and moved["a0_1"] == 0.0


def test_delay_is_rounded_to_the_sub_step_grid():
    # 64 sub-steps of 1.27 ns a period in the fast range
    params = dict(model.ideal(FAST), t_reg=2e-9)
    assert sensitivity.applied_delay(params) == pytest.approx(2 / (FAST * 64))
    assert sensitivity.applied_delay(dict(params, t_reg=0.5e-9)) == 0.0


# DYNAMICS FIGURE
def test_unscaled_term_gives_no_dynamics_difference(tmp_path):
    nominal, same = {}, {}
    for dc_input in sensitivity.DC_INPUTS:
        nominal[dc_input] = sensitivity.loop_fits((None, 1.0, dc_input, str(tmp_path)))
        same[dc_input] = sensitivity.loop_fits(("k0_step", 1.0, dc_input, str(tmp_path)))
    assert sensitivity.dynamics_against(nominal, same)["percent"] == 0.0


def test_direct_path_shows_in_integrator_2_bit_terms(tmp_path):
    job = ("k0_step", 0.9, 0.0, str(tmp_path))
    nominal = {0.0: sensitivity.loop_fits((None, 1.0, 0.0, str(tmp_path)))}
    worst = sensitivity.dynamics_against(nominal, {0.0: sensitivity.loop_fits(job)})
    assert worst["coefficient"] in ("y2_new", "y2_old")
    assert 2.0 < worst["percent"] < 8.0


@pytest.mark.parametrize("order", [0, 1])
def test_worst_input_is_picked_in_both_orders(order):
    figures = [(-0.5, (1.5, "y1_new")), (0.0, (4.2, "y2_old")), (0.5, (0.7, "y2_other"))]
    if order:
        figures.reverse()
    worst = sensitivity.worst_input(dict(figures))
    assert worst == {"percent": 4.2, "coefficient": "y2_old", "input": 0.0}


def test_no_inputs_fail():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.worst_input({})


# COST OF A CHANGE
def test_slopes_of_exact_lines_on_both_sides():
    split = {"below": [(73.0 - 0.02 * figure, figure) for figure in (2.0, 4.0, 8.0)],
             "above": [(73.0 - 0.1 * figure, figure) for figure in (1.0, 3.0)]}
    slopes = sensitivity.loss_slopes(73.0, split)
    assert slopes["below"]["slope"] == pytest.approx(0.02)
    assert slopes["above"]["slope"] == pytest.approx(0.1)
    assert slopes["above"]["error"] == pytest.approx(0.0, abs=1e-9)
    assert slopes["below"]["largest"] == 8.0


def test_nominal_is_not_taken_as_exact():
    # A nominal read 0.4 dB high must not bend the fitted line through the points.
    split = {"above": [(73.0 - 0.1 * figure, figure) for figure in (2.0, 4.0, 6.0, 8.0)]}
    slopes = sensitivity.loss_slopes(73.4, split)
    assert 0.1 < slopes["above"]["slope"] < 0.14


def test_one_sided_term_and_an_empty_side():
    split = {"below": [(73.0 - 0.05 * figure, figure) for figure in (1.0, 2.0, 5.0)], "above": []}
    assert set(sensitivity.loss_slopes(73.0, split)) == {"below"}


def test_too_few_points_fail():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.loss_slopes(73.0, {"below": [(72.9, 1.0)]})


def test_figure_at_cost():
    assert sensitivity.figure_at_cost(0.1, 0.3) == pytest.approx(3.0)
    assert sensitivity.figure_at_cost(-0.05, 0.3) is None


def test_sides_are_ordered_from_nominal():
    term = sensitivity.TERMS["k0_step"]
    rows = [{"value": value} for value in (1.4, 0.6, 0.95, 1.05, 0.8)]
    split = sensitivity.sides(term, rows)
    assert [row["value"] for row in split["below"]] == [0.95, 0.8, 0.6]
    assert [row["value"] for row in split["above"]] == [1.05, 1.4]
    bandwidth = sensitivity.sides(sensitivity.TERMS["fc_1"], [{"value": v} for v in (10.0, 40.0, 25.0)])
    assert [row["value"] for row in bandwidth["below"]] == [40.0, 25.0, 10.0]
