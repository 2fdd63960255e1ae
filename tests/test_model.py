import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from milan import bench as core
from milan import measure
from milan.netlist import spice_number
from model import bench, records
from model import filter as equations
from model import ladder as topology
from model.parameters import (Characterisation, Noise, Ota, ParameterError, Parameters,
                              load_parameters, write_parameters)

ROOT = Path(__file__).resolve().parents[1]
LADDER = topology.read_ladder_file(ROOT / "spice" / "milan_ladder.spice")

# Normalised prototype of the architecture's Filter section: 1 ohm, 1 rad/s at 45 Hz.
PROTOTYPE = {"C1": 1.191, "C2": 0.658, "L2": 0.970, "C3": 1.159, "C4": 0.581, "L4": 0.789, "C5": 0.362}
EDGE_SCALE_HZ = 45.0
PLATES_F = 3 * 1.5e-15 * 74.49 ** 2  # the cell's own cap_cmim a side


def ideal_elements(scale=1.0):
    values = {}
    for key in LADDER.element_keys():
        model, *params = key.split()
        words = dict(word.split("=") for word in params)
        if model == "cap_cmim":
            values[key] = scale * 1.5e-15 * spice_number(words["w"]) * spice_number(words["l"]) * 1e12
        else:
            values[key] = 0.0
    return values


def ideal_ota(gm=20e-9, capacitance=1.0):
    return Ota(gm, gm, 0.0, 0.0, 0.0, capacitance * PLATES_F, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


def ideal_filter(gm=20e-9, capacitance=1.0):
    return equations.Filter(LADDER, ideal_elements(capacitance), [ideal_ota(gm, capacitance)] * 5,
                            topology.Fixture(10e3, 0.0))


def prototype_response(freq):
    """Current-driven LC prototype into 1 ohm, by chain matrices, independent of the nodal model."""
    p = PROTOTYPE
    out = []
    for s in 1j * np.asarray(freq) / EDGE_SCALE_HZ:
        def shunt(y):
            return np.array([[1, 0], [y, 1]])

        def series(z):
            return np.array([[1, z], [0, 1]])
        chain = (shunt(s * p["C1"]) @ series(1 / (1 / (s * p["L2"]) + s * p["C2"])) @ shunt(s * p["C3"])
                 @ series(1 / (1 / (s * p["L4"]) + s * p["C4"])) @ shunt(s * p["C5"] + 1))
        out.append(1 / chain[1, 0])
    return np.array(out)


def notches(model, low=45.0, high=90.0):
    freq = np.linspace(low, high, 45001)
    mag = np.abs(model.response(freq))
    inner = np.nonzero((mag[1:-1] < mag[:-2]) & (mag[1:-1] < mag[2:]))[0] + 1
    return freq[inner]


# LADDER EQUATIONS
def test_ideal_ladder_gives_the_prototype_edge():
    freq = equations.ac_points(core.SWEEP)
    expected = measure.edge_hz(freq, np.abs(prototype_response(freq)))
    assert ideal_filter().edge(core.SWEEP) == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(45.0, rel=0.01)


def test_ideal_ladder_gives_the_prototype_zeros():
    p = PROTOTYPE
    expected = [EDGE_SCALE_HZ / np.sqrt(p["L2"] * p["C2"]), EDGE_SCALE_HZ / np.sqrt(p["L4"] * p["C4"])]
    found = notches(ideal_filter())
    assert len(found) == 2
    assert found == pytest.approx(expected, rel=0.01)


def test_ideal_ladder_has_unit_gain_at_low_frequency():
    assert abs(ideal_filter().response([0.01])[0]) == pytest.approx(1.0, rel=1e-3)


def test_twice_the_gm_doubles_the_edge():
    assert ideal_filter(gm=40e-9).edge(core.SWEEP) == pytest.approx(2 * ideal_filter().edge(core.SWEEP),
                                                                    rel=0.005)


def test_twice_the_capacitance_halves_the_edge():
    assert ideal_filter(capacitance=2.0).edge(core.SWEEP) == pytest.approx(
        ideal_filter().edge(core.SWEEP) / 2, rel=0.005)


def test_loss_fills_the_notch():
    lossy = equations.Filter(LADDER, ideal_elements(), [replace(ideal_ota(), g_out=2e-10)] * 5,
                             topology.Fixture(10e3, 0.0))
    ideal = ideal_filter().figures(core.SWEEP, core.BAND)
    assert lossy.figures(core.SWEEP, core.BAND).rej60_db < ideal.rej60_db


def test_pair_a_sign_reaches_the_response():
    flipped = [replace(ideal_ota(), gm_a=-20e-9)] + [ideal_ota()] * 4
    model = equations.Filter(LADDER, ideal_elements(), flipped, topology.Fixture(10e3, 0.0))
    assert model.response([1.0])[0].real == pytest.approx(-ideal_filter().response([1.0])[0].real, rel=1e-6)


# NOISE
def test_input_ota_noise_refers_to_itself():
    # OTA1's noise current adds to gm_a1 times the input, so it refers back unchanged.
    white = 4e-12
    noises = [Noise(white, 3.0)] + [Noise(0.0, 0.0)] * 4
    freq = np.array([1.0, 10.0, 45.0])
    spectra = ideal_filter().noise_spectra(freq, noises, 27.0)
    assert spectra["xota1 white"] == pytest.approx(np.full(3, white), rel=1e-6)
    assert spectra["xota1 flicker"] == pytest.approx(white * 3.0 / freq, rel=1e-6)
    assert spectra["xota2 white"] == pytest.approx(np.zeros(3), abs=1e-30)


def test_source_resistors_alone():
    freq = np.array([1.0, 10.0, 39.7])
    spectra = ideal_filter().noise_spectra(freq, [Noise(0.0, 0.0)] * 5, 27.0)
    expected = 4 * equations.BOLTZMANN * 300.15 * 2 * 10e3
    assert spectra["source resistors"] == pytest.approx(np.full(3, expected), rel=1e-9)


def test_white_noise_with_flat_gain_integrates_exactly():
    freq = equations.noise_points(core.NOISE_SWEEP)
    value = equations.input_referred_integral(freq, np.full(freq.size, 8.0), np.full(freq.size, 4.0))
    assert value == pytest.approx(2.0 * (freq[-1] - freq[0]), rel=1e-9)


def test_input_reference_takes_the_gain_at_the_upper_point():
    # One interval, output flat at 1: ngspice divides by the gain at 2 Hz, not at 1 Hz.
    value = equations.input_referred_integral([1.0, 2.0], [1.0, 1.0], [1.0, 0.25])
    assert value == pytest.approx(4.0, rel=1e-9)
    value = equations.input_referred_integral([1.0, 2.0], [1.0, 1.0], [0.25, 1.0])
    assert value == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(ValueError):
        equations.input_referred_integral([1.0, 2.0], [1.0, 1.0], [1.0, 0.0])


def test_power_law_integral_known_answers():
    freq = np.geomspace(0.5, 40, 39)
    assert equations.power_law_integral(freq, 3.0 / freq) == pytest.approx(3.0 * np.log(80), rel=1e-9)
    assert equations.power_law_integral(freq, np.full(39, 2.0)) == pytest.approx(2.0 * 39.5, rel=1e-9)
    with pytest.raises(ValueError):
        equations.power_law_integral(freq[::-1], np.ones(39))


def test_noise_fit_recovers_white_and_corner():
    freq = equations.noise_points(core.NOISE_SWEEP)
    fitted, error = bench.fit_noise(freq, 3e-12 * (1 + 5.0 / freq))
    assert fitted.white == pytest.approx(3e-12, rel=1e-6)
    assert fitted.corner == pytest.approx(5.0, rel=1e-6)
    assert error < 1e-6


# SWEEPS AS NGSPICE SPACES THEM
def test_ac_sweep_points():
    freq = equations.ac_points(core.SWEEP)
    assert freq.size == 231
    assert freq[-1] == pytest.approx(200.0)
    assert freq[1] == pytest.approx(1.0233035, rel=1e-7)
    assert equations.ac_points(core.BAND) == pytest.approx(np.linspace(59, 61, 21))


def test_noise_sweep_points():
    freq = equations.noise_points(core.NOISE_SWEEP)
    assert freq.size == 39
    assert freq[-1] == pytest.approx(39.716411736, rel=1e-8)


# NETLIST
def test_ladder_topology():
    assert LADDER.nodes == ("in", "n1", "l2", "n3", "l4", "out")
    ota5 = LADDER.otas[-1]
    assert (ota5.pair_a, ota5.pair_b, ota5.out) == (topology.Terminal("l4", 1), topology.Terminal("out", -1),
                                                    topology.Terminal("out", 1))
    assert len(LADDER.left_out) == 5


def test_fixture_from_the_ac_bench():
    corner = core.Corner(1.2, 1.2, 0.45, 27.0, "", "", Path("."))
    assert topology.read_fixture(core.driven_core(corner, 0)) == topology.Fixture(10e3, 2e-12)


ONE_NODE = """.subckt milan_ladder vdd vss vcm inp inn outp outn vbp pd
xota1 vdd vss inp inn outn outp outp outn vcm vbp pd milan_ota
xcp outp vss cap_cmim w=10u l=10u
{extra}.ends milan_ladder
"""


def test_asymmetric_ladder_fails():
    with pytest.raises(topology.LadderError, match="mirror"):
        topology.read_ladder(ONE_NODE.format(extra=""))
    topology.read_ladder(ONE_NODE.format(extra="xcn outn vss cap_cmim w=10u l=10u\n"))


def test_element_on_an_unknown_net_fails():
    text = ONE_NODE.format(extra="xcn outn vss cap_cmim w=10u l=10u\nxcv outp vcm cap_cmim w=1u l=1u\n")
    with pytest.raises(topology.LadderError, match="vcm"):
        topology.read_ladder(text)


def test_unreadable_line_fails():
    with pytest.raises(topology.LadderError):
        topology.read_ladder(ONE_NODE.format(extra="xcn outn vss cap_cmim w=10u l=10u\nr1 outp outn 1k\n"))


# PARAMETER FILE
def parameters():
    otas = {6: ideal_ota(), 7: ideal_ota(gm=21e-9)}
    item = Characterisation(27.0, otas, {"cap_cmim l=10u w=10u": 1.5e-13}, Noise(4e-12, 5.0), 7)
    return Parameters("tt_1v20_27c", (item,), {"gm_a": "a simulation"})


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    write_parameters(path, parameters())
    assert load_parameters(path) == parameters()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="does not exist"):
        load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"format": "milan model parameters 1", "corner": ')
    with pytest.raises(ParameterError, match="not readable JSON"):
        load_parameters(path)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t["characterisations"][0]["otas"]["7"].pop("gm_a"), "no gm_a"),
    (lambda t: t["characterisations"][0]["otas"]["7"].update(c_out="25p"), "c_out is not a number"),
    (lambda t: t["characterisations"][0]["otas"]["7"].update(gm_b=float("nan")), "gm_b is not finite"),
    (lambda t: t["characterisations"][0]["otas"].update({"16": {}}), "code '16'"),
    (lambda t: t["characterisations"][0]["noise"].update(code=3), "code 3"),
    (lambda t: t["characterisations"][0]["elements"].update({"cap_cmim l=1u w=1u": -1.0}), "positive"),
    (lambda t: t.update(format="something else"), "not a"),
])
def test_incomplete_parameter_file_fails(tmp_path, edit, message):
    path = tmp_path / "parameters.json"
    write_parameters(path, parameters())
    table = json.loads(path.read_text())
    edit(table)
    path.write_text(json.dumps(table, allow_nan=True))
    with pytest.raises(ParameterError, match=message):
        load_parameters(path)


def test_missing_temperature_or_code_fails(tmp_path):
    with pytest.raises(ParameterError, match="70 C"):
        parameters().at(70.0)


# WORST CASE
def test_worst_takes_the_lowest_in_both_orders():
    assert records.worst([41.0, 33.5, 38.0], lowest=True) == (1, 33.5)
    assert records.worst([33.5, 41.0], lowest=True) == (0, 33.5)
    assert records.worst([41.0, 33.5], lowest=True) == (1, 33.5)


def test_worst_takes_the_highest_in_both_orders():
    assert records.worst([44.0, 47.5], lowest=False) == (1, 47.5)
    assert records.worst([47.5, 44.0], lowest=False) == (0, 47.5)


def test_worst_needs_finite_values():
    with pytest.raises(ValueError):
        records.worst([], lowest=True)
    with pytest.raises(ValueError):
        records.worst([40.0, float("nan")], lowest=True)


# GM SPREAD
def write_samples(folder, values, failed=()):
    for k, value in enumerate(values, start=1):
        run = folder / "spec" / "ota_gm" / f"tt_1v20_27c_sample_{k}"
        run.mkdir(parents=True)
        text = f"gm_ns = {value}\n"
        if k in failed:
            text += "doAnalyses: TRAN:  Timestep too small; time = 9e-05\n"
        (run / "run.log").write_text(text)


def test_gm_spread_of_known_samples(tmp_path):
    values = [20.0 + 0.2 * k for k in range(-6, 7)]
    write_samples(tmp_path, values)
    sigma, used, _ = records.gm_spread(tmp_path, "tt_1v20_27c")
    assert used == 13
    assert sigma == pytest.approx(np.std(values, ddof=1) / np.mean(values), rel=1e-9)


def test_gm_spread_leaves_out_failed_and_cut_off_samples(tmp_path):
    values = [20.0 + 0.2 * k for k in range(-6, 7)] + [0.04, 25.0]
    write_samples(tmp_path, values, failed={15})
    sigma, used, note = records.gm_spread(tmp_path, "tt_1v20_27c")
    assert used == 13
    assert "1 failed" in note and "1 below half" in note


def test_gm_spread_needs_samples(tmp_path):
    write_samples(tmp_path, [20.0, 20.1, 19.9])
    with pytest.raises(SystemExit):
        records.gm_spread(tmp_path, "tt_1v20_27c")
