import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "array"))

import gen_map  # noqa: E402
import linearity  # noqa: E402
import run_model  # noqa: E402

GRADIENTS = {"linear": (1.0, 0.0), "quadratic": (0.0, 1.0), "joint": (1.0, 1.0)}
RANDOM_WALK_SEED = 7
INL_ROW_LSB = 0.5


@pytest.fixture(scope="module")
def comparison(tmp_path_factory):
    """99th percentile of max |INL| and max |DNL| over the product's 500 seeds,
    gradient alone, each seed scaled to 4 LSB under own-axis sequential switching."""
    folder = tmp_path_factory.mktemp("array")
    gen_map.generate(gen_map.ARRAY_A, folder)
    array = run_model.Array(*run_model.read_map(folder / gen_map.MAP_FILE))
    walk = linearity.random_walk_buses(array.rows, array.columns, RANDOM_WALK_SEED)
    seeds = range(1, run_model.SEED_COUNT + 1)
    angles = [run_model.seed_draws(seed, 0.0, array.rows.size)[0] for seed in seeds]

    levels = {}
    for name, (linear, quadratic) in GRADIENTS.items():
        staircases = {"scheme": [], "random walk": [], "sequential": [], "scheme, row-major scale": []}
        for angle in angles:
            own_axis, row_major, sequential = run_model.scaled_gradients(array, angle, linear, quadratic)
            for scheme, buses, gradient in (("scheme", array.buses, own_axis),
                                            ("random walk", walk, own_axis),
                                            ("sequential", sequential, own_axis),
                                            ("scheme, row-major scale", array.buses, row_major)):
                staircases[scheme].append(linearity.outp_current_staircase(gradient, buses)[0])
        for scheme, values in staircases.items():
            inl, dnl = linearity.worst_linearity(np.array(values))
            levels[(name, scheme)] = {
                "inl": linearity.level_met_by(inl, run_model.FRACTION, "higher"),
                "dnl": linearity.level_met_by(dnl, run_model.FRACTION, "higher"),
            }
    return levels


def test_print_comparison(comparison, capsys):
    with capsys.disabled():
        print("\ngradient alone, 99th percentile of 500 seeds (LSB), "
              "scaled to 4 LSB under own-axis sequential switching")
        print(f"{'gradient':<10} {'scheme':<24} {'INL':>7} {'DNL':>7}")
        for (name, scheme), level in comparison.items():
            print(f"{name:<10} {scheme:<24} {level['inl']:7.3f} {level['dnl']:7.3f}")
        joint = comparison[("joint", "scheme")]["inl"]
        row_major = comparison[("joint", "scheme, row-major scale")]["inl"]
        print(f"joint gradient alone, INL p99: {joint:.3f} LSB with the own-axis scale, "
              f"{row_major:.3f} LSB with the row-major scale")


@pytest.mark.parametrize("gradient", list(GRADIENTS))
@pytest.mark.parametrize("figure", ["inl", "dnl"])
@pytest.mark.parametrize("other", ["random walk", "sequential"])
def test_scheme_below_other_switching(comparison, gradient, figure, other):
    assert comparison[(gradient, "scheme")][figure] < comparison[(gradient, other)][figure]


def test_sequential_reference_sits_at_4_lsb(comparison):
    for name in GRADIENTS:
        assert comparison[(name, "sequential")]["inl"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("scheme", ["scheme", "scheme, row-major scale"])
def test_joint_gradient_alone_leaves_room_for_mismatch(comparison, scheme):
    assert comparison[("joint", scheme)]["inl"] < INL_ROW_LSB
