# ==============================================================================
# test_offset.py  readers of the offset bench's figures and cost
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import offset_histogram  # noqa: E402
import spice_cost  # noqa: E402


def rusage(cpu="81.1002", iterations="11215", points="2427"):
    return ("residual_mv = 7.6400000000e-01\n"
            f"Total iterations = {iterations}\n\n"
            "Transient iterations = 10903\n\n"
            f"Transient timepoints = {points}\n\n"
            f"Total analysis time (seconds) = {cpu}\n"
            "Note: Simulation executed from .control section\n")


def figures(even="7.64e-01", odd="-1.07e-01", err="1.617e+00", codes=("28", "22", "46"),
            votes=("5", "11", "15")):
    return (f"residual_even_mv = {even}\n"
            f"residual_odd_mv = {odd}\n"
            f"residual_err_mv = {err}\n"
            "width_even_mv = 1.5\nwidth_odd_mv = 4.25\nwidth_err_mv = 99\n"
            f"code_even = {codes[0]}\n"
            f"code_odd = {codes[1]}\n"
            f"code_err = {codes[2]}\n"
            f"votes_even = {votes[0]}\nvotes_odd = {votes[1]}\nvotes_err = {votes[2]}\n"
            "residual_probes = 4\nopen_brackets = 1\n")


# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------
def test_known_cost():
    cost = spice_cost.read_cost(rusage())
    assert cost == {"cpu_s": pytest.approx(81.1002), "newton_iterations": 11215, "time_points": 2427}


def test_cost_fields_keep_their_labels():
    cost = spice_cost.read_cost(rusage(cpu="2427", points="81"))
    assert (cost["cpu_s"], cost["time_points"]) == (2427, 81)


def test_cost_of_operating_points_alone():
    cost = spice_cost.read_cost(rusage(cpu="0.52", iterations="3", points="0"))
    assert (cost["cpu_s"], cost["newton_iterations"], cost["time_points"]) == (0.52, 3, 0)


@pytest.mark.parametrize("text", [
    "",
    rusage().replace("Total iterations", "Total operations"),
    rusage() + "Total iterations = 11216\n",
    rusage(cpu="nan"),
    rusage(cpu="8.1x"),
    rusage(cpu="0"),
    rusage(iterations="112.5"),
    rusage(points="-3"),
    rusage(iterations="0"),
])
def test_missing_or_garbled_cost_fails(text):
    with pytest.raises(spice_cost.CostError):
        spice_cost.read_cost(text)


def test_cost_script_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(rusage())
    assert spice_cost.main(["spice_cost.py", str(tmp_path / "run.log")]) == 0
    assert capsys.readouterr().out == "cpu_s = 81.1\nnewton_iterations = 11215\ntime_points = 2427\n"


def test_cost_script_fails_on_missing_log(tmp_path):
    assert spice_cost.main(["spice_cost.py", str(tmp_path / "run.log")]) == 1


# ------------------------------------------------------------------------------
# Residuals over the seeds
# ------------------------------------------------------------------------------
def write_run(folder, seeds, cpu=("90.5", "60.5")):
    for (seed, text), seconds in zip(seeds.items(), cpu):
        run = folder / "spec" / "offset" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Circuit: offset\n" + text)
        (run / "post.log").write_text(f"cpu_s = {seconds}\nnewton_iterations = 12000\ntime_points = 2500\n")


def test_known_seed():
    values = offset_histogram.read_seed_text(figures(), "cpu_s = 81.1\nnewton_iterations = 11215\n")
    assert values["residual_err_mv"] == pytest.approx(1.617)
    assert values["residual_odd_mv"] == pytest.approx(-0.107)
    assert values["code_err"] == 46
    assert values["width_odd_mv"] == 4.25
    assert values["cpu_s"] == pytest.approx(81.1)


def test_seeds_in_numeric_order(tmp_path):
    write_run(tmp_path, {10: figures(even="-2.0"), 2: figures(even="3.0")})
    seeds = offset_histogram.read_run(tmp_path)
    assert list(seeds) == [2, 10]
    assert [values["residual_even_mv"] for values in seeds.values()] == [3.0, -2.0]
    assert [values["cpu_s"] for values in seeds.values()] == [60.5, 90.5]


@pytest.mark.parametrize("even, odd, err, worst", [
    ("1.0", "-6.5", "2.0", ("odd", -6.5)),
    ("6.5", "-1.0", "2.0", ("even", 6.5)),
    ("1.0", "2.0", "-6.5", ("err", -6.5)),
])
def test_worst_sampler_in_every_order(even, odd, err, worst):
    assert offset_histogram.worst(offset_histogram.read_seed_text(figures(even, odd, err))) == worst


@pytest.mark.parametrize("first, second", [("-9.5", "3.0"), ("3.0", "-9.5")])
def test_summary_in_both_orders(tmp_path, first, second):
    write_run(tmp_path, {1: figures(even=first), 2: figures(even=second)})
    result = offset_histogram.summary(offset_histogram.read_run(tmp_path))
    worst_seed = 1 if first == "-9.5" else 2
    assert result["worst"] == (worst_seed, "even", -9.5)
    assert result["worst_even_mv"] == -9.5
    assert result["worst_err_mv"] == pytest.approx(1.617)
    assert result["seeds_above_limit"] == 1
    assert result["votes"] == (31, 31, 31)
    assert result["rounds"] == (15, 15, 15)
    assert result["cpu_s"] == (60.5, 90.5, pytest.approx(75.5))
    assert result["code_err"] == (46, 46)
    assert result["open_brackets"] == 2


@pytest.mark.parametrize("first, second", [(("20", "3", "4"), ("2", "6", "9")),
                                           (("2", "6", "9"), ("20", "3", "4"))])
def test_search_rounds_are_the_longest_search_in_both_orders(tmp_path, first, second):
    write_run(tmp_path, {1: figures(votes=first), 2: figures(votes=second)})
    result = offset_histogram.summary(offset_histogram.read_run(tmp_path))
    assert result["rounds"] == (9, 20, pytest.approx(14.5))
    assert result["votes"] == (17, 27, pytest.approx(22.0))


def test_cost_of_operating_points_alone():
    cost = spice_cost.read_cost(rusage(cpu="0.52", iterations="3", points="0"))
    assert (cost["cpu_s"], cost["newton_iterations"], cost["time_points"]) == (0.52, 3, 0)


@pytest.mark.parametrize("text", [
    "",
    figures().replace("residual_odd_mv", "residual_other_mv"),
    figures().replace("votes_err = 15\n", ""),
    figures(err="1.6x"),
    figures(even="nan"),
    figures() + "residual_even_mv = 2.0\n",
])
def test_missing_or_garbled_seed_fails(text):
    with pytest.raises(ValueError):
        offset_histogram.read_seed_text(text)


@pytest.mark.parametrize("post", ["", "cpu_s = 81.1\n", "cpu_s = 8.1.1\nnewton_iterations = 11215\n"])
def test_missing_or_garbled_cost_of_a_seed_fails(post):
    with pytest.raises(ValueError):
        offset_histogram.read_seed_text(figures(), post)


def test_seed_without_post_log_fails(tmp_path):
    write_run(tmp_path, {1: figures()})
    (tmp_path / "spec" / "offset" / "tt_sample_1" / "post.log").unlink()
    with pytest.raises(OSError):
        offset_histogram.read_run(tmp_path)


def test_empty_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        offset_histogram.read_run(tmp_path)
