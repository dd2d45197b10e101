import math

import numpy as np
import pytest

from ratchop import measure
from ratchop.model_records import deviation, read_csv, sweep, transfer, write_csv
from ratchop.ratchop_model import Model

LEVELS = [-0.4, -0.2, 0.0, 0.2, 0.4]
INPUTS = np.linspace(-4e-3, 4e-3, 161)
AMPLIFIER = dict(cin=10e-12, cfb=100e-15, ctot=12.2e-12, cout=23e-12, gm=400e-6, gout=5e-9, gcmfb=20e-9,
                 tau_in=20e-9, tau_fb=20e-9, offset_current=0.0, step=100e-9, step_negative=100e-9, cplate=25e-15, ron_in=1e3, rb=12.5e6,
                 temperature=300.0)


# LINEARITY

def test_flat_gain_is_a_straight_line():
    outputs = transfer(INPUTS, LEVELS, [99.3] * 5)
    assert outputs == pytest.approx(99.3 * INPUTS, abs=1e-12)
    assert np.max(np.abs(deviation(INPUTS, outputs))) < 1e-12


def test_gain_rising_with_output_bows_by_half_its_slope():
    # A slope of 100 (1 + a v) gives v = 100 x + a 100^2 x^2 / 2 to first order,
    # and the least-squares line leaves 2/3 of the quadratic's end value.
    a = 0.05
    outputs = transfer(INPUTS, LEVELS, [100 * (1 + a * level) for level in LEVELS])
    expected = 2 / 3 * a * 100**2 * 4e-3**2 / 2
    assert np.max(np.abs(deviation(INPUTS, outputs))) == pytest.approx(expected, rel=0.01)
    assert outputs[-1] > 0.4 > -outputs[0]


def test_deviation_of_a_parabola():
    inputs = np.linspace(-1, 1, 2001)
    error = deviation(inputs, 3 * inputs + 0.5 * inputs**2)
    assert np.max(np.abs(error)) == pytest.approx(0.5 * 2 / 3, rel=1e-3)
    assert error[0] > 0 and error[1000] < 0


@pytest.mark.parametrize("levels, gains", [
    ([-0.4, 0.0, 0.4], [99, 99]),
    ([-0.4, 0.4], [99, 99]),
    ([-0.4, 0.2, 0.0], [99, 99, 99]),
    ([0.1, 0.2, 0.4], [99, 99, 99]),
    ([-0.4, 0.0, 0.4], [99, math.nan, 99]),
    ([-0.4, 0.0, 0.4], [99, -99, 99]),
])
def test_bad_levels_fail(levels, gains):
    with pytest.raises(ValueError):
        transfer(INPUTS, levels, gains)


def test_inputs_past_the_levels_fail():
    with pytest.raises(ValueError):
        transfer(INPUTS * 2, LEVELS, [99.3] * 5)


# FILES

def test_csv_round_trip(tmp_path):
    write_csv(tmp_path / "a.csv", {"frequency_hz": [10, 100, 1000], "gain_db": [40.0, 39.9, -3.0]})
    table = read_csv(tmp_path / "a.csv", ["gain_db", "frequency_hz"])
    assert table["gain_db"] == pytest.approx([40.0, 39.9, -3.0])
    assert table["frequency_hz"][-1] == 1000


@pytest.mark.parametrize("text", [
    "",
    "frequency_hz,gain_db\n10,40\n",
    "frequency_hz,phase_deg\n10,40\n100,40\n",
    "frequency_hz,gain_db\n10,40\n100\n",
    "frequency_hz,gain_db\n10,40\n100,x\n",
    "frequency_hz,gain_db\n10,40\n100,nan\n",
])
def test_garbled_csv_fails(tmp_path, text):
    (tmp_path / "a.csv").write_text(text)
    with pytest.raises(ValueError):
        read_csv(tmp_path / "a.csv", ["frequency_hz", "gain_db"])


def test_missing_csv_fails(tmp_path):
    with pytest.raises(ValueError):
        read_csv(tmp_path / "none.csv", ["frequency_hz"])


def test_sweep_ends_and_points():
    points = sweep(10.0, 100e3)
    assert points[0] == pytest.approx(10.0) and points[-1] == pytest.approx(100e3)
    assert points.size == 81


# NOISE DENSITY

GRID = np.geomspace(1, 2e6, 400)


def test_density_is_the_folded_front_and_the_back_there():
    front = np.full(GRID.size, (20e-9) ** 2)
    back = 1e-14 / GRID
    points = np.array([10.0, 100.0, 1000.0])
    density = measure.chopped_density(GRID, front, back, 1e5, points)
    weights = 8 / math.pi**2 * (1 + 1 / 9 + 1 / 25 + 1 / 49 + 1 / 81)
    folded = (20e-9) ** 2 * (weights + (1 - weights))
    assert density == pytest.approx(np.sqrt(folded + 1e-14 / points), rel=1e-6)


def test_density_averages_to_the_band_noise():
    front = np.full(GRID.size, (20e-9) ** 2)
    back = 1e-14 / GRID
    points = np.geomspace(10, 1000, 4001)
    density = measure.chopped_density(GRID, front, back, 1e5, points)
    average = np.trapezoid(density**2, points) / 990
    assert math.sqrt(average) == pytest.approx(measure.chopped_noise(GRID, front, back, 1e5), rel=1e-4)


def test_density_fails_outside_the_grid():
    white = np.full(GRID.size, 1e-15)
    with pytest.raises(ValueError):
        measure.chopped_density(GRID, white, white, 1e5, [0.5, 10.0])
    with pytest.raises(ValueError):
        measure.chopped_density(GRID, white, -white, 1e5, [10.0])
    with pytest.raises(ValueError):
        measure.chopped_density(GRID[:300], white[:300], white[:300], 1e5, [10.0])


def test_model_density_of_a_white_ota():
    model = Model(**{**AMPLIFIER, "rb": 1e15, "ron_in": 1e-6})
    front = np.full(GRID.size, (10e-9) ** 2)
    back = np.full(GRID.size, (5e-9) ** 2)
    density = model.noise_density([10.0, 1000.0], GRID, front, back)
    # both parts are referred through Ctot/Cin
    expected = 12.2 / 10 * math.sqrt(10e-9**2 + 5e-9**2)
    assert density == pytest.approx([expected, expected], rel=1e-6)
    assert density[0] == pytest.approx(model.noise(GRID, front, back), rel=1e-4)
