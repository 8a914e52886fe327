"""Bench decks around an ideal clock source with known answers."""
import pytest

from benchrun import run_bench

TOP = "ideal_clock_source.spice"


def doubled(code, vtune):
    return 2 * 2.5 * (1 - 0.017 * code) * (1 + 0.03 * (vtune - 0.9) / 0.9)


def test_kick_and_swing_search(tmp_path):
    figures, log, post = run_bench("swing", tmp_path, top=TOP)
    print(post.stdout, post.stderr)

    # the tail node reaches 90% of its final voltage at 10 ns
    assert figures["kick_time_ns"] == pytest.approx(10.0, abs=0.1)

    # code 3 at VDD/2 is 45 MHz high and code 4 40 MHz low, so the search
    # keeps code 4, and one vtune step of 0.3 V lands within 20 MHz
    assert figures["swing_code"] == 4
    assert figures["swing_vtune_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["f2x_reached_ghz"] == pytest.approx(doubled(4, 1.2), abs=0.005)
    assert abs(figures["f2x_reached_ghz"] - 4.70) < 0.02
    assert figures["swing_f2x_ghz"] == pytest.approx(doubled(4, 1.2), rel=0.002)
    assert figures["swing_v"] == pytest.approx(1.8, abs=0.01)


def test_suppression_linear_table(tmp_path):
    figures, log, post = run_bench("suppression", tmp_path, top=TOP)
    print(post.stdout, post.stderr)

    # code 7 lies 5 MHz from 4.4 GHz, codes 6 and 8 over 80 MHz away
    assert figures["suppression_code"] == 7
    assert figures["suppression_error_mhz"] == pytest.approx(1e3 * doubled(7, 0.9) - 4400, abs=3)
    assert figures["code_below_error_mhz"] == pytest.approx(1e3 * doubled(6, 0.9) - 4400, abs=3)
    assert figures["code_above_error_mhz"] == pytest.approx(1e3 * doubled(8, 0.9) - 4400, abs=3)
    assert figures["f2x_ghz"] == pytest.approx(doubled(7, 0.9), rel=0.002)

    # dbl carries 3 mV of fundamental under 0.3 V of second harmonic
    assert figures["rejection_dbl_db"] == pytest.approx(40.0, abs=0.3)
    assert figures["rejection_db"] > 60


def test_bands_counts_every_code(tmp_path):
    figures, log, post = run_bench("bands", tmp_path, top=TOP)
    print(post.stdout, post.stderr)
    assert figures["bands_ok"] == 16
    for code in (0, 7, 15):
        assert figures[f"band_{code}_f2x_ghz"] == pytest.approx(doubled(code, 0.9), rel=0.003)


def table_doubled(code, bump):
    interior = bump if 0 < code < 15 else 0.0
    return 2 * (2.5 / (1 + 0.048753 * code) ** 0.5 + interior)


@pytest.mark.parametrize("bump, code", [(0.0, 6), (0.075, 8), (-0.075, 4)])
def test_suppression_steps_to_the_nearest_code(tmp_path, bump, code):
    # the search starts at code 4 and the nearest code is 6; the bumps move it
    # to code 8 (four steps up) or to code 4 itself (the start)
    def set_bump(folder):
        path = folder / "cells" / "clock_source.spice"
        path.write_text(path.read_text().replace("table_bump=0", f"table_bump={bump * 1e9:g}"))

    figures, log, post = run_bench("suppression", tmp_path, top="table_clock_source.spice",
                                   edit=set_bump)
    print(post.stdout, post.stderr)
    errors = {other: 1e3 * table_doubled(other, bump) - 4400 for other in range(16)}
    assert min(errors, key=lambda other: abs(errors[other])) == code
    assert figures["suppression_code"] == code
    assert figures["suppression_error_mhz"] == pytest.approx(errors[code], abs=3)
    assert figures["code_below_error_mhz"] == pytest.approx(errors[code - 1], abs=3)
    assert figures["code_above_error_mhz"] == pytest.approx(errors[code + 1], abs=3)
    assert figures["f2x_ghz"] == pytest.approx(table_doubled(code, bump), rel=0.002)
