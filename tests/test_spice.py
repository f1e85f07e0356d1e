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
