import pytest

from nitdsm import blocks, loopfilter
from nitdsm.smallsignal import MeasurementError


def comparator_levels(centre, trip):
    # a start clock below the centre, a climb in steps to the first 1, and a second climb from
    # below that step in halves, each rising from a clock decided 0
    step, resolution = blocks.TRIP_STEP, blocks.TRIP_RESOLUTION
    start = centre - 2 * step
    levels = [start]
    while start > trip and start > centre - blocks.TRIP_WINDOW - step:
        start -= 3 * step
        levels.append(start)
    level = start
    while level <= trip and level < centre + blocks.TRIP_WINDOW:
        level += step
        levels.append(level)
    if level <= trip:
        return levels
    level -= step
    levels.append(level - 2 * resolution)
    levels.append(level)
    while level <= trip:
        level += resolution
        levels.append(level)
    return levels


def search_log(trips, high=1.2, missing=(), start=(), limit=100, extra=()):
    levels = [blocks.low_level()] * blocks.IDLE_CLOCKS
    for centre, trip in zip(blocks.trip_centres(), trips):
        levels += comparator_levels(centre, trip)
    levels = (levels + list(extra))[:limit]
    lines = []
    for m, level in enumerate(levels):
        if m in missing:
            continue
        bits = [high if level > trip else 1e-7 for trip in trips]
        if m in start:
            bits = [high] * 7
        lines.append(f"clock {m} {level:g} " + " ".join(f"{bit:g}" for bit in bits))
    lines.append(f"vhalf {high / 2:g}")
    return "\n".join(lines) + "\n"


def nominal_trips():
    return [0.95 * nominal for nominal in loopfilter.thresholds()]


def test_trip_points_known_answer():
    trips = [0.93 * nominal + 1e-3 for nominal in loopfilter.thresholds()]
    found = blocks.trip_points(search_log(trips))
    for got, wanted in zip(found, trips):
        assert abs(got - wanted) <= blocks.TRIP_RESOLUTION / 2


def test_trip_points_near_the_window_edges():
    centres = blocks.trip_centres()
    trips = [centre + offset for centre, offset in zip(centres, (-29e-3, -13e-3, -7e-3, 0.5e-3, 5e-3, 17e-3, 29e-3))]
    found = blocks.trip_points(search_log(trips))
    for got, wanted in zip(found, trips):
        assert abs(got - wanted) <= blocks.TRIP_RESOLUTION / 2


def test_the_idle_clocks_are_not_read_as_a_trip():
    # comparator 4 trips just above 0 V, and every comparator decided high in the clocks after start-up
    trips = nominal_trips()
    trips[3] = 3e-3
    found = blocks.trip_points(search_log(trips, start=range(blocks.IDLE_CLOCKS)))
    assert abs(found[3] - trips[3]) <= blocks.TRIP_RESOLUTION / 2


def test_a_decision_after_a_fall_is_not_counted():
    # comparator 4 decides 1 below its trip point one clock after a higher level
    trips = nominal_trips()
    log = search_log(trips, extra=(trips[3] + 5e-3, trips[3] - 0.5e-3))
    lines = log.splitlines()
    fields = lines[-2].split()
    fields[3 + 3] = "1.2"
    lines[-2] = " ".join(fields)
    found = blocks.trip_points("\n".join(lines))
    assert abs(found[3] - trips[3]) <= blocks.TRIP_RESOLUTION / 2


def test_a_comparator_that_turns_twice_fails():
    # the same decision as above, after a rise from a clock decided 0, is counted
    trips = nominal_trips()
    log = search_log(trips, extra=(trips[3] - 5e-3, trips[3] - 0.5e-3))
    lines = log.splitlines()
    fields = lines[-2].split()
    fields[3 + 3] = "1.2"
    lines[-2] = " ".join(fields)
    with pytest.raises(MeasurementError, match="comparator 4 does not trip once"):
        blocks.trip_points("\n".join(lines))


def test_trip_points_keep_comparator_order():
    # a comparator that trips where its neighbour should is not read as that neighbour
    trips = nominal_trips()
    trips[0], trips[1] = trips[1], trips[0]
    with pytest.raises(MeasurementError, match="comparator 1 does not trip once inside its window"):
        blocks.trip_points(search_log(trips))


def test_trip_outside_window_fails():
    trips = nominal_trips()
    trips[6] = 0.30
    with pytest.raises(MeasurementError, match="comparator 7 does not trip once inside its window"):
        blocks.trip_points(search_log(trips))


def test_an_unfinished_search_fails():
    with pytest.raises(MeasurementError):
        blocks.trip_points(search_log(nominal_trips(), limit=30))


def test_trip_points_missing_or_garbled_fail():
    trips = nominal_trips()
    with pytest.raises(MeasurementError):
        blocks.trip_points(search_log(trips, missing={5}))
    with pytest.raises(MeasurementError):
        blocks.trip_points(search_log(trips).replace("vhalf", "half"))
    with pytest.raises(MeasurementError):
        blocks.trip_points(search_log(trips).replace("clock 3 ", "clock 3 0.1 "))
    with pytest.raises(MeasurementError):
        blocks.trip_points("")


def test_figures_read_and_refuse():
    log = "rin = 5.0e4\nc1 = 2.6e-12\nnoise = nan\n"
    assert blocks.figures(log, ("rin", "c1")) == {"rin": 5.0e4, "c1": 2.6e-12}
    with pytest.raises(MeasurementError):
        blocks.figures(log, ("rin", "ru"))
    with pytest.raises(MeasurementError):
        blocks.figures(log, ("noise",))


def test_peak_in_both_orders():
    from nitdsm.model import peak
    assert peak({-6.0: 80.0, -1.0: 87.0}) == (-1.0, 87.0)
    assert peak({-1.0: 87.0, -6.0: 80.0}) == (-1.0, 87.0)
    with pytest.raises(ValueError):
        peak({})


def test_row_judgements_pass_and_others_fail():
    log = "cx_residual_pct = 1.2\nError: the Cx step is not settled at the next sample\n"
    assert not blocks.ERRORS.search(blocks.ROW_JUDGEMENTS.sub("", log))
    for line in ("Error: integrator1 output off balance\n", "Error: no such vector v(x)\n", "doAnalyses: TRAN:  Timestep too small\n"):
        assert blocks.ERRORS.search(blocks.ROW_JUDGEMENTS.sub("", log + line))


HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 reltol=1e-4
.temp -40
"""


def test_the_mismatch_header_swaps_each_corner_library_and_the_seed(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    text = blocks.mismatch_header(tmp_path / "header.spice", 12, tmp_path / "seeded.spice").read_text()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch\n" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch\n" in text
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=12 reltol=1e-4\n" in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith(".lib")), "corner libraries"),
    (lambda text: text.replace(".option seed=1 ", ".option "), "0 seed options"),
])
def test_a_header_that_cannot_draw_mismatch_fails(tmp_path, edit, message):
    (tmp_path / "header.spice").write_text(edit(HEADER))
    with pytest.raises(MeasurementError, match=message):
        blocks.mismatch_header(tmp_path / "header.spice", 3, tmp_path / "seeded.spice")


def test_each_base_seed_draws_its_own_elements_and_quantizer():
    assert blocks.seeds(1) == {"dac": (1, 2, 3, 4, 5, 6, 7), "quantizer": 8}
    assert blocks.seeds(2) == {"dac": (9, 10, 11, 12, 13, 14, 15), "quantizer": 16}


def test_the_notes_name_the_seeds_or_say_there_was_no_mismatch():
    assert blocks.seed_notes(blocks.seeds(1)) == [
        "ru1 to ru7: one seeded DAC element run each with the kit's mismatch, seeds 1 2 3 4 5 6 7",
        "threshold1 to threshold7: quantizer search with the kit's mismatch, seed 8"]
    assert "no mismatch" in blocks.seed_notes(None)[0]
