# False edges of q after a step that keeps the sign of vd

import numpy as np
import pytest

from illrail import benches, post
from illrail.errors import IllrailError

from test_rrcomp_benches import RRCOMP, VDD, figures_of, fixtures

STEP = 4.001e-6


def run(make, corners):
    time = make.time_points(make.END)
    return time, make.output_wave(time, corners), make.input_wave(time), np.full_like(time, VDD)


def pulse(make, start, high):
    """A pulse of q from 0 V to high after the step from -40 to -400 mV, between the clean reversals."""
    return (make.clean(80.0, 120.0)[:2] + [(STEP + start, 0.0), (STEP + start + 2e-9, high),
                                           (STEP + start + 6e-9, high), (STEP + start + 8e-9, 0.0)]
            + make.clean(80.0, 120.0)[2:])


@pytest.mark.parametrize("case", ["clean", "ringing", "slow"])
def test_fixtures_hold_q_after_the_same_sign_step(capsys, case):
    print(f"{case}: q stays low from 4 to 6 us, so no false edge")
    figures, _ = figures_of(["decision", "--folder", str(RRCOMP / case), "--corner", "tt"], capsys,
                            ["false_edges", "hold_excursion_pct"])
    assert figures["false_edges"] == 0 and figures["hold_excursion_pct"] == pytest.approx(0.0, abs=1e-9)


def test_pulse_over_half_the_supply_is_two_false_edges():
    print("a 6 ns pulse of q to 0.6 VDD after the step is two crossings, one just under is none")
    make = fixtures()
    edges, peak = benches.false_edges(*run(make, pulse(make, 30e-9, 0.6 * VDD)))
    assert edges == 2 and peak == pytest.approx(0.6)
    edges, peak = benches.false_edges(*run(make, pulse(make, 30e-9, 0.499 * VDD)))
    assert edges == 0 and peak == pytest.approx(0.499)


def test_crossings_after_a_reversal_are_not_false_edges():
    print("the ringing fixture crosses three times after a reversal, which the decision row judges instead")
    time, q, vd, vdd = benches.read_curve(RRCOMP / "ringing" / "decision.txt", ("time", "q", "vd", "vdd"))
    assert benches.false_edges(time, q, vd, vdd) == (0, pytest.approx(0.0, abs=1e-9))


def test_largest_excursion_in_either_order():
    print("two bumps of unequal height in either order give the taller one")
    make = fixtures()
    for first, second in ((0.3, 0.4), (0.4, 0.3)):
        corners = (make.clean(80.0, 120.0)[:2]
                   + [(STEP + 20e-9, 0.0), (STEP + 22e-9, first * VDD), (STEP + 32e-9, first * VDD),
                      (STEP + 34e-9, 0.0), (STEP + 500e-9, 0.0), (STEP + 502e-9, second * VDD),
                      (STEP + 512e-9, second * VDD), (STEP + 514e-9, 0.0)]
                   + make.clean(80.0, 120.0)[2:])
        assert benches.false_edges(*run(make, corners)) == (0, pytest.approx(0.4))


def test_run_without_a_same_sign_step_is_refused():
    print("a vd that only reverses holds no window to judge")
    time = np.linspace(0.0, 4e-6, 401)
    vd = np.where(time < 2e-6, 0.4, -0.04)
    with pytest.raises(IllrailError, match="no step that keeps its sign"):
        benches.false_edges(time, np.zeros_like(time), vd, np.full_like(time, VDD))
