"""measure.tones: the mixer's tone plan and its intermodulation products (the design review, L1)."""

import os
import subprocess
import sys

import pytest

from measure import tones

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def collide(plan):
    return {(p[1], abs(p[3])) for p in tones.collisions(*plan)}


def test_old_plan_reports_the_three_products_of_the_review():
    hits = collide((3, 1, 2))
    assert ((-1, -1, 1), 2) in hits        # f5 - f3 - fw on the 5th residue's bin
    assert ((0, 2, -1), 0) in hits         # 2 f3 - f5 on DC
    assert ((0, 3, -2), 1) in hits         # 3 f3 - 2 f5 on the 3rd residue's bin
    assert len(tones.collisions(3, 1, 2)) == 8


def test_new_plan_is_clean_to_the_seventh_order():
    assert tones.collisions(4, 2, -1) == []


def test_the_bench_plan_is_clean():
    with open(os.path.join(ROOT, "benches", "mixer.sp")) as fh:
        kw, k3, k5, nw = tones.bench_plan(fh.read())
    tones.check_plan(kw, k3, k5, nw)
    assert tones.collisions(kw, k3, k5) == []


def test_product_position_known_answer():
    # 2 f5 - 3 f3 - fw: m = 10 - 9 - 1 = 0, not through the fundamental
    # f5 - f3 - fw for (4, 2, -1): m = +1, b = -1 - 2 - 4 = -7
    found = {p[1]: (p[0], p[2], p[3]) for p in tones.products(4, 2, -1)}
    assert found[(-1, -1, 1)] == (3, 1, -7)
    assert (-1, -3, 2) not in found
    # order is counted as |n1| + |n3| + |n5|: 3 f3 - 2 f5 is 5th order, not 3rd or 10th
    assert found[(0, 3, -2)][0] == 5


def test_seventh_harmonic_path_is_listed_apart():
    through7 = tones.products(4, 2, -1, harmonics=(7,))
    assert any(p[1] == (0, -1, 2) and p[3] == -4 for p in through7)   # 2 f5 - f3 = 7 fc - 4 bins
    assert all(abs(p[2]) == 1 for p in tones.products(4, 2, -1))


@pytest.mark.parametrize("plan", [(2, 4, 1), (4, 2, 5), (4, 2, 2), (4, -2, 2), (4, 0, 1),
                                  (-4, 2, 1), (50, 2, 1)])
def test_bad_plans_are_refused(plan):
    with pytest.raises(tones.PlanError):
        tones.check_plan(*plan, 96)


def test_deck_without_a_bin_fails():
    with pytest.raises(tones.PlanError):
        tones.bench_plan(".param fc=400e6\n.param nw=96\n.param kw=4 k3=2\n")


def test_deck_with_signed_bins():
    assert tones.bench_plan(".param nw=96 nset=20\n.param kw=4 k3=2 k5=-1\n") == (4, 2, -1, 96)


@pytest.mark.parametrize("args,code", [(["3", "1", "2"], 1), (["4", "2", "-1"], 0),
                                       (["1", "2", "3"], 2), (["4", "x", "1"], 2)])
def test_command_exit_codes(args, code):
    res = subprocess.run([sys.executable, "-m", "measure.tones", *args], cwd=ROOT,
                         capture_output=True, text=True)
    assert res.returncode == code
    if code == 1:
        assert "collisions = 8" in res.stdout
