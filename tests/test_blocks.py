import pytest

from nitdsm import blocks, loopfilter
from nitdsm.smallsignal import MeasurementError


def staircase_log(trips, levels, high=1.2, missing=()):
    lines = []
    for m, level in enumerate(levels):
        if m in missing:
            continue
        bits = [high if level > trip else 1e-7 for trip in trips]
        lines.append(f"bits {m} " + " ".join(f"{bit:g}" for bit in bits))
    lines.append(f"vhalf {high / 2:g}")
    return "\n".join(lines) + "\n"


def test_trip_points_known_answer():
    levels = blocks.trip_levels()
    trips = [0.93 * nominal + 1e-3 for nominal in loopfilter.thresholds()]
    found = blocks.trip_points(staircase_log(trips, levels), levels)
    for got, wanted in zip(found, trips):
        assert abs(got - wanted) <= blocks.TRIP_STEP / 2


def test_trip_points_in_parts():
    trips = [0.93 * nominal + 1e-3 for nominal in loopfilter.thresholds()]
    found = []
    for part in blocks.QUANTIZER_PARTS:
        levels = blocks.trip_levels(part)
        found += blocks.trip_points(staircase_log(trips, levels), levels, part)
    assert sorted(k for part in blocks.QUANTIZER_PARTS for k in part) == list(range(7))
    assert len(found) == 7
    for got, wanted in zip(found, trips):
        assert abs(got - wanted) <= blocks.TRIP_STEP / 2


def test_the_idle_clocks_are_not_read_as_a_trip():
    # comparator 4 trips just above 0 V, and an idle clock at 0 V after start-up decided high
    levels = blocks.trip_levels()
    trips = [0.95 * nominal for nominal in loopfilter.thresholds()]
    trips[3] = 3e-3
    log = staircase_log(trips, levels).replace("bits 0 1.2 1.2 1.2 1e-07", "bits 0 1.2 1.2 1.2 1.2")
    assert "bits 0 1.2 1.2 1.2 1.2 " in log
    found = blocks.trip_points(log, levels)
    assert abs(found[3] - trips[3]) <= blocks.TRIP_STEP / 2


def test_trip_points_keep_comparator_order():
    # a comparator that trips where its neighbour should is not read as that neighbour
    levels = blocks.trip_levels()
    trips = [0.95 * nominal for nominal in loopfilter.thresholds()]
    trips[0], trips[1] = trips[1], trips[0]
    with pytest.raises(MeasurementError):
        blocks.trip_points(staircase_log(trips, levels), levels)


def test_trip_outside_window_fails():
    levels = blocks.trip_levels()
    trips = [0.95 * nominal for nominal in loopfilter.thresholds()]
    trips[6] = 0.30
    with pytest.raises(MeasurementError):
        blocks.trip_points(staircase_log(trips, levels), levels)


def test_trip_points_missing_or_garbled_fail():
    levels = blocks.trip_levels()
    trips = [0.95 * nominal for nominal in loopfilter.thresholds()]
    with pytest.raises(MeasurementError):
        blocks.trip_points(staircase_log(trips, levels, missing={5}), levels)
    with pytest.raises(MeasurementError):
        blocks.trip_points(staircase_log(trips, levels).replace("vhalf", "half"), levels)
    with pytest.raises(MeasurementError):
        blocks.trip_points("", levels)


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
        "threshold1 to threshold7: quantizer staircase with the kit's mismatch, seed 8"]
    assert "no mismatch" in blocks.seed_notes(None)[0]
