# ------------------------------------------------------------------------------
# test_measure.py: known answers for the bench post-processing
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def test_crossing_rising_and_falling():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert measure.crossing(times, values, 0.9) == pytest.approx(1.5)
    assert measure.crossing(times, values, 0.9, rising=False) == pytest.approx(3.5)
    assert measure.crossing(times, values, 0.45) == pytest.approx(1.25)


def test_crossing_after_skips_earlier_edges():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.8, 0.0, 0.0, 1.8, 1.8]
    assert measure.crossing(times, values, 0.9, after=2.0) == pytest.approx(3.5)


def test_crossing_missing_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 0.6], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.0, 1.0], [0.0], 0.9)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def test_read_rows_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 2\n3 4\n")
    assert measure.read_rows(good, 2) == [[1.0, 2.0], [3.0, 4.0]]
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("1 2\n3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_rows(ragged, 2)
    words = tmp_path / "words.txt"
    words.write_text("1 two\n")
    with pytest.raises(measure.MeasureError):
        measure.read_rows(words, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(measure.MeasureError):
        measure.read_rows(empty, 2)
    with pytest.raises(measure.MeasureError):
        measure.read_rows(tmp_path / "absent.txt", 2)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def test_linearity_ideal_line():
    dnl, inl = measure.linearity([125.0 * k for k in range(16)])
    assert max(abs(value) for value in dnl) == pytest.approx(0.0)
    assert max(abs(value) for value in inl) == pytest.approx(0.0)


def test_linearity_one_long_bin():
    # bin 5 is 50 % long, the others share the rest of the span equally
    instants = [0.0]
    for k in range(15):
        instants.append(instants[-1] + (187.5 if k == 5 else 125.0 - 62.5 / 14))
    dnl, inl = measure.linearity(instants)
    assert dnl[5] == pytest.approx(0.5)
    assert dnl[0] == pytest.approx(-0.5 / 14)
    assert inl[0] == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0)
    assert max(inl) == pytest.approx(0.5 - 5 * 0.5 / 14)


def test_linearity_worst_found_in_either_order():
    early = [125.0 * k for k in range(16)]
    early[3] -= 40.0
    late = [125.0 * k for k in range(16)]
    late[12] += 40.0
    for instants in (early, late):
        dnl, inl = measure.linearity(instants)
        assert max(abs(value) for value in dnl) == pytest.approx(0.32)
        assert max(abs(value) for value in inl) == pytest.approx(0.32)


def test_linearity_rejects_short_or_unordered():
    with pytest.raises(measure.MeasureError):
        measure.linearity([125.0 * k for k in range(15)])
    swapped = [125.0 * k for k in range(16)]
    swapped[4], swapped[5] = swapped[5], swapped[4]
    with pytest.raises(measure.MeasureError):
        measure.linearity(swapped)


def test_linearity_command_subtracts_clock(tmp_path):
    lines = [f"{(1000 + 125 * k) * 1e-12} {(10 + 2 * k) * 1e-12}" for k in range(16)]
    (tmp_path / "instants.txt").write_text("\n".join(lines) + "\n")
    figures = measure.command_linearity(tmp_path)
    # each sampling instant is 2 ps later per tap, so every bin is 123 ps
    assert figures["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def word(code):
    return [k < code for k in range(16)]


def test_thermometer_code():
    assert measure.thermometer_code(word(0)) == 0
    assert measure.thermometer_code(word(7)) == 7
    assert measure.thermometer_code(word(16)) == 16
    bubble = word(7)
    bubble[3] = False
    assert measure.thermometer_code(bubble) is None
    reversed_word = list(reversed(word(3)))
    assert measure.thermometer_code(reversed_word) is None


def ideal_records():
    return [(interval, word(min(16, int(interval // 125)))) for interval in range(0, 2100, 110)]


def test_conversion_ideal():
    errors, worst = measure.conversion(ideal_records(), 16, True)
    assert errors == 0
    assert worst <= 0.5


def test_conversion_counts_each_fault():
    records = ideal_records()
    assert measure.conversion(records, 16, False)[0] == 1
    assert measure.conversion(records, 0, True)[0] == 1
    assert measure.conversion(records, 31, True)[0] == 1
    falling = list(records)
    falling[10] = (falling[10][0], word(2))
    assert measure.conversion(falling, 16, True)[0] >= 1
    bubbled = list(records)
    bits = word(5)
    bits[2] = False
    bubbled[6] = (bubbled[6][0], bits)
    assert measure.conversion(bubbled, 16, True)[0] == 1


def test_conversion_bin_centre_error():
    # a code two low at 1000 ps is 1.5 LSB off its bin centre
    records = [(1000.0, word(6)), (500.0, word(4))]
    assert measure.conversion(records, 16, True)[1] == pytest.approx(1.5)
    records = [(500.0, word(2)), (1000.0, word(8))]
    assert measure.conversion(records, 16, True)[1] == pytest.approx(1.5)
    # intervals of 2.0 ns and above do not count towards the error
    records = [(1900.0, word(15)), (2050.0, word(12))]
    assert measure.conversion(records, 16, True)[1] == pytest.approx(0.3)


def test_conversion_command_rejects_missing_tap(tmp_path):
    (tmp_path / "trim_state.txt").write_text("16 1\n")
    lines = [f"500 {tap} {int(tap < 4)}" for tap in range(15)]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.command_conversion(tmp_path)
    lines.append("500 15 0.5")
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.command_conversion(tmp_path)


def test_conversion_command_known_answer(tmp_path):
    (tmp_path / "trim_state.txt").write_text("17 1\n")
    lines = []
    for interval, code in ((0, 0), (600, 4), (1300, 10)):
        lines += [f"{interval} {tap} {int(tap < code)}" for tap in range(16)]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    figures = measure.command_conversion(tmp_path)
    assert figures["errors"] == 0
    assert figures["trim_code"] == 17
    assert figures["code_error_max_lsb"] == pytest.approx(0.5)
    assert figures["code_at_600ps"] == 4


# ------------------------------------------------------------------------------
# Bin edges
# ------------------------------------------------------------------------------
def bin_edges():
    path = Path(__file__).resolve().parent / "cases" / "bin_edges.csv"
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert rows[0] == "interval_ps,ideal_code"
    cases = [tuple(int(field) for field in row.split(",")) for row in rows[1:]]
    assert len(cases) == 30
    return cases


def line_code(interval, taps):
    return sum(1 for instant in taps if instant <= interval)


def test_bin_edges_ideal_line():
    taps = [125.0 * k for k in range(1, 17)]
    records = []
    for interval, ideal_code in bin_edges():
        assert line_code(interval, taps) == ideal_code
        records.append((interval, word(ideal_code)))
    errors, worst = measure.conversion(records, 16, True)
    assert errors == 0
    assert worst == pytest.approx(0.5 - 3 / 125)


def test_bin_edges_late_tap_within_one_lsb():
    # tap 1 arriving 20 ps late reads code 0 at 128 ps; the bin centre puts
    # that 0.524 LSB off, where a truncating comparison would give 1.02
    taps = [125.0 * k for k in range(1, 17)]
    taps[0] += 20.0
    records = [(interval, word(line_code(interval, taps))) for interval, _ in bin_edges()]
    assert dict(records)[128] == word(0)
    errors, worst = measure.conversion(records, 16, True)
    assert errors == 0
    assert worst == pytest.approx(0.5 + 3 / 125)


def test_bin_edges_tap_a_bin_late_fails():
    taps = [125.0 * k for k in range(1, 17)]
    taps[7] += 140.0
    taps[8] += 140.0
    records = [(interval, word(line_code(interval, taps))) for interval, _ in bin_edges()]
    errors, worst = measure.conversion(records, 16, True)
    assert worst > 1.0


def test_bin_edges_stimulus_count_follows_cases(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import bin_edges_stimulus

    cases = tmp_path / "cases.csv"
    cases.write_text("# three intervals\ninterval_ps,ideal_code\n122,0\n128,1\n253,2\n")
    stimulus, count = tmp_path / "out.inc", tmp_path / "count.inc"
    assert bin_edges_stimulus.main(["x", str(cases), str(stimulus), str(count)]) == 0
    assert "let edges = 3" in count.read_text().splitlines()
    assert stimulus.read_text().count("n {mode*vdd}") == 2 * 3 * 2

    garbled = tmp_path / "garbled.csv"
    garbled.write_text("interval_ps,ideal_code\n122\n")
    assert bin_edges_stimulus.main(["x", str(garbled), str(stimulus), str(count)]) == 1
    assert bin_edges_stimulus.main(["x", str(cases), str(stimulus)]) == 2
