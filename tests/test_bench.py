import pytest

from milan import bench, measure, spice

DECK = """title
.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7
.control
tran 50u 0.5 0 50u
.endc
.end
"""


def test_whole_circuit_tries_gear_1e3_first_only_at_ff():
    assert bench.settings_for("whole", "tt") == bench.WHOLE_OPTIONS
    assert bench.settings_for("whole", "ss") == bench.WHOLE_OPTIONS
    ff = bench.settings_for("whole", "ff")
    assert ff == [bench.WHOLE_OPTIONS[1], bench.WHOLE_OPTIONS[0], bench.WHOLE_OPTIONS[2]]


def test_loaded_startup_swaps_only_at_ss_and_alone_never():
    assert bench.settings_for("loaded", "tt") == bench.EDGE_OPTIONS
    assert bench.settings_for("loaded", "ss")[:2] == bench.EDGE_OPTIONS[1::-1]
    for process in ("tt", "ss", "ff"):
        assert bench.settings_for("alone", process) == bench.EDGE_OPTIONS


def test_every_order_holds_each_setting_once():
    for kind in ("whole", "loaded", "alone"):
        for process in ("tt", "ss", "ff"):
            order = bench.settings_for(kind, process)
            assert sorted(order) == sorted(bench.EDGE_OPTIONS)


def test_guard_replaces_the_one_tran_line():
    guarded = bench.guarded(DECK)
    assert "tran 50u 0.5 0 50u" in guarded
    assert f"stop after {bench.CRAWL_POINTS}" in guarded
    assert bench.CRAWLED in guarded


def test_guard_refuses_two_tran_lines():
    with pytest.raises(spice.SimulationError):
        bench.guarded(DECK.replace("tran 50u 0.5 0 50u", "tran 50u 0.5 0 50u\ntran 1u 1m"))


def running(outcm, iref):
    return f"outcm_mv = {outcm}\niref_na = {iref}\n"


def test_running_core_passes_its_check():
    found = bench.check_running(running(12.6, 9.97), "trim code 7")
    assert found["iref_na"] == pytest.approx(9.97)


@pytest.mark.parametrize("outcm, iref", [(-340.0, 9.9), (60.0, 9.9), (12.0, 0.4), (12.0, 25.0)])
def test_wrong_state_stops_the_bench(outcm, iref):
    with pytest.raises(measure.MeasureError):
        bench.check_running(running(outcm, iref), "trim code 7")


def test_missing_check_is_a_failure():
    with pytest.raises(spice.SimulationError):
        bench.check_running("outcm_mv = 1.0\n", "trim code 7")
