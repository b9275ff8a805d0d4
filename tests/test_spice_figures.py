# Figures read from ngspice output

import pytest

from spice import UnparsedFigure, figures_of, run_ngspice


def test_numbers_are_read():
    assert figures_of("vce_max = 1.25\nswing_min = 2.95e-01\nDoing analysis at TEMP = 27.0\n") == {
        "vce_max": 1.25, "swing_min": 0.295}


@pytest.mark.parametrize("line", ["vce_max = 1.2 V", "vce_max = abc", "vce_max = nan", "vce_max = ",
                                  "vce_max = 1.2.3", "vce_max = inf"])
def test_unparsed_figure_fails(line):
    with pytest.raises(UnparsedFigure, match="vce_max"):
        figures_of(f"swing_min = 0.3\n{line}\n")


def test_unparsed_figure_from_ngspice_fails_the_run(tmp_path):
    (tmp_path / "bench.sp").write_text("* garbled figure\n.control\necho \"good = 1.5\"\necho \"bad = 1.5 mV\"\n"
                                       ".endc\n.end\n")
    print("running ngspice on a deck that prints a figure with a unit")
    with pytest.raises(UnparsedFigure, match="'bad = 1.5 mV'"):
        run_ngspice(tmp_path)
