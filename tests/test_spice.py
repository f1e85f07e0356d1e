import numpy as np
import pytest

from arrhythmic_sizer import spice


def test_columns_of_a_two_vector_file(tmp_path):
    path = tmp_path / "sweep.txt"
    sweep = np.linspace(-1, 1, 5)
    np.savetxt(path, np.column_stack([sweep, 2 * sweep, sweep, 3 * sweep]))
    level, vectors = spice.read_columns(path, 2)
    assert np.allclose(level, sweep) and np.allclose(vectors[:, 1], 3 * sweep)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.ones((4, 3)))
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_columns(path, 2)


@pytest.mark.parametrize("text", ["", "0 1\n1 x\n"])
def test_empty_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_columns(tmp_path / "none.txt", 1)


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        spice.run("* deck\n.end\n", tmp_path, ngspice="nosuch-ngspice")


def test_simulator_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\nr1 a 0 nonsense_value\n.control\nop\n.endc\n.end\n", tmp_path)


def test_each_run_is_held_to_one_thread(tmp_path):
    spice.run("* one resistor\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n", tmp_path, "one")
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_a_bench_deck_on_schematics_takes_its_values_and_models():
    deck = "* title\nvdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\n.end\n"
    made = spice.on_schematic(deck, ".temp 27\n", ["* cell a\n", "* cell b"], {"vdd": 3.3, "vddd": 1.62})
    assert made.splitlines() == ["* title", ".temp 27", "* cell a", "* cell b", "vdda vdda 0 3.3",
                                 "vddd vddd 0 1.62", ".end"]


def test_a_deck_parameter_without_a_value_fails():
    with pytest.raises(spice.SimulationError, match="vddd"):
        spice.on_schematic("* title\nvddd vddd 0 {vddd}\n", "", [], {"vdd": 3.3})


def test_a_deck_of_its_title_alone_fails():
    with pytest.raises(spice.SimulationError, match="title"):
        spice.on_schematic("* title\n", "", [], {})
