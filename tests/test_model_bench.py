# ------------------------------------------------------------------------------
# test_model_bench.py: known answers for the model bench's records
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402


# ------------------------------------------------------------------------------
# Figures and rails
# ------------------------------------------------------------------------------
def test_figures_reads_name_value_lines():
    text = "Note: something\ntrim_code = 12\n  line_delay_ns = 2.03268 \nrail 1.8 0 1 1 1\n"
    assert model_bench.figures(text) == {"trim_code": 12.0, "line_delay_ns": 2.03268}


def test_figures_garbled_value_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("trim_code = twelve\n")


def rails_log(skip=None, swap=None):
    lines = []
    for supply in model_bench.SUPPLIES:
        for code in range(32):
            if (supply, code) == skip:
                continue
            vhi, vlo = supply / 2 + 0.2, supply / 2 - 0.2
            vc = vlo + code / 32 * (vhi - vlo)
            if (supply, code) == swap:
                vhi, vlo = vlo, vhi
            lines.append(f"rail {supply:.2f} {code} {vhi:.6f} {vlo:.6f} {vc:.6f}")
    return "\n".join(lines)


def test_rail_rows_known_answer():
    rows = model_bench.rail_rows(rails_log())
    assert len(rows) == 96
    vhi, vlo, vc = rows[1.8, 16]
    assert (vhi, vlo) == pytest.approx((1.1, 0.7))
    assert vc == pytest.approx(0.9)


def test_rail_rows_missing_point_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.rail_rows(rails_log(skip=(1.98, 31)))


def test_rail_rows_swapped_rails_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.rail_rows(rails_log(swap=(1.62, 5)))


# ------------------------------------------------------------------------------
# Line windows
# ------------------------------------------------------------------------------
def window_text(cell=120.0, drop=None, sample=2000.0, leaf=650.0):
    """One window with a 300 ps line path, 200 ps driver and 90 ps taps."""
    times = {"clk": 0.0, "line_in": 300.0, "pd": 500.0, "sclk": sample}
    for k in range(1, 17):
        times[f"p{k}"] = 500.0 + k * cell
    for k in range(16):
        times[f"d{k}"] = times[f"p{k + 1}"] + 90.0
    for j in range(4):
        times[f"leaf{j}"] = sample + leaf + j
    lines = ["window 0"] + [f"{name} {value}" for name, value in times.items() if name != drop]
    return "\n".join(lines) + "\n"


def test_line_point_known_answer():
    window = model_bench.line_windows(window_text(), 1)[0]
    point = model_bench.line_point(window)
    assert point["line_path"] == pytest.approx(300.0)
    assert point["driver"] == pytest.approx(200.0)
    assert point["cells"] == pytest.approx([120.0] * 16)
    assert point["taps"] == pytest.approx([90.0] * 16)
    assert point["leaves"] == pytest.approx([650.0, 651.0, 652.0, 653.0])


def test_line_window_missing_node_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.line_windows(window_text(drop="d7"), 1)


def test_line_window_count_checked():
    with pytest.raises(model_bench.BenchError):
        model_bench.line_windows(window_text() + window_text(), 1)


def test_line_window_garbled_time_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.line_windows(window_text().replace("p3 860.0", "p3 x"), 1)


def test_line_point_negative_delay_fails():
    window = model_bench.line_windows(window_text(cell=-5.0), 1)[0]
    with pytest.raises(model_bench.BenchError):
        model_bench.line_point(window)


def test_line_point_wrong_sampling_edge_fails():
    window = model_bench.line_windows(window_text(sample=1000.0), 1)[0]
    with pytest.raises(model_bench.BenchError):
        model_bench.line_point(window)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def table_rows(leaf_of_code=lambda code: 650.0):
    """Rows of a table whose leaf paths follow the code as given."""
    rails = model_bench.rail_rows(rails_log())
    points = {}
    for supply in model_bench.SUPPLIES:
        for code in model_bench.LINE_CODES[supply]:
            window = model_bench.line_windows(window_text(leaf=leaf_of_code(code)), 1)[0]
            points[supply, code] = model_bench.line_point(window)
    samplers = {supply: (30.0, 400.0) for supply in model_bench.SUPPLIES}
    text = model_bench.table_text("tt", rails, points, samplers, 6.5)
    return [line.split() for line in text.splitlines() if not line.startswith("#")]


def test_table_supply_rows_hold_rails_line_path_and_flip_flop():
    rows = table_rows()
    assert rows[0] == ["tau", "6.500000"]
    supply_rows = [row for row in rows if row[0] == "supply"]
    assert [row[1] for row in supply_rows] == ["0", "1", "2"]
    assert all(len(row) == 8 for row in supply_rows)
    supply, vhi, vlo, line_path, setup, clock_to_q = (float(value) for value in supply_rows[1][2:])
    assert supply == pytest.approx(1.80)
    assert (vhi, vlo) == pytest.approx((1.1, 0.7))
    assert line_path == pytest.approx(300.0)
    assert (setup, clock_to_q) == pytest.approx((30.0, 400.0))


def test_table_point_rows_hold_the_drive_and_every_delay():
    rows = table_rows()
    point_rows = [row for row in rows if row[0] == "point" and row[1] == "1"]
    assert [int(row[2]) for row in point_rows] == list(model_bench.LINE_CODES[1.80])
    assert all(len(row) == 41 for row in point_rows)

    # drive is VDD - vc: code 16 at 1.8 V has vc = 0.9 V
    code16 = [float(value) for value in next(row for row in point_rows if row[2] == "16")[3:]]
    assert code16[0] == pytest.approx(0.9)
    assert code16[1] == pytest.approx(200.0)
    assert code16[2:18] == pytest.approx([120.0] * 16)
    assert code16[18:34] == pytest.approx([90.0] * 16)
    assert code16[34:] == pytest.approx([650.0, 651.0, 652.0, 653.0])


def test_table_leaf_paths_follow_the_code():
    # a leaf path that grows 3 ps a code, as the sclk match's driver cell
    # does, must reach each point row unaveraged
    rows = table_rows(lambda code: 600.0 + 3.0 * code)
    for row in rows:
        if row[0] != "point":
            continue
        code = int(row[2])
        leaves = [float(value) for value in row[37:]]
        assert leaves == pytest.approx([600.0 + 3.0 * code + j for j in range(4)])


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def subckt(name, ports="A VGND VNB VPB VPWR X"):
    return f".subckt {name} {ports}\nX0 A A A A dummy\n.ends {name}\n"


def kit_root(tmp_path, monkeypatch):
    spice = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    spice.parent.mkdir(parents=True)
    cells = model_bench.EXTRACTED_KIT_CELLS + model_bench.PLAIN_KIT_CELLS
    spice.write_text("".join(subckt(cell) for cell in cells))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def extracted_netlist(skip=None, extra=()):
    cells = [cell for cell in model_bench.EXTRACTED_KIT_CELLS if cell != skip]
    return "".join(subckt(cell) for cell in ["unit_array", *cells, *extra])


def test_kit_cells_take_only_the_flip_flop_from_the_kit(tmp_path, monkeypatch):
    kit_root(tmp_path, monkeypatch)
    text = model_bench.kit_cells(extracted_netlist())
    assert text.splitlines()[0] == "* from the kit's SPICE: sky130_fd_sc_hd__dfxtp_1"
    assert ".subckt sky130_fd_sc_hd__dfxtp_1 " in text
    for cell in model_bench.EXTRACTED_KIT_CELLS:
        assert f".subckt {cell} " not in text


def test_kit_cells_none_when_the_netlist_holds_the_flip_flop(tmp_path, monkeypatch):
    kit_root(tmp_path, monkeypatch)
    text = model_bench.kit_cells(extracted_netlist(extra=["sky130_fd_sc_hd__dfxtp_1"]))
    assert text.splitlines() == ["* from the kit's SPICE: none"]


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__clkbuf_8"])
def test_kit_cells_missing_extracted_cell_fails(tmp_path, monkeypatch, cell):
    kit_root(tmp_path, monkeypatch)
    with pytest.raises(model_bench.BenchError, match=cell):
        model_bench.kit_cells(extracted_netlist(skip=cell))


@pytest.mark.parametrize("block", ["front_end", "start_tree", "sclk_match"])
def test_kit_cells_listed_block_fails(tmp_path, monkeypatch, block):
    kit_root(tmp_path, monkeypatch)
    with pytest.raises(model_bench.BenchError, match=block):
        model_bench.kit_cells(extracted_netlist(extra=[block]))


# ------------------------------------------------------------------------------
# Table read by the model
# ------------------------------------------------------------------------------
def model_table(tmp_path, text=None):
    """Cells of 110 ps + 1 ps a code, leaf paths of 708 ps + 3 ps a code."""
    rails = model_bench.rail_rows(rails_log())
    points = {}
    for supply in model_bench.SUPPLIES:
        for code in model_bench.LINE_CODES[supply]:
            window = window_text(cell=110.0 + code, leaf=708.0 + 3.0 * code)
            points[supply, code] = model_bench.line_point(model_bench.line_windows(window, 1)[0])
    samplers = {supply: (30.0, 400.0) for supply in model_bench.SUPPLIES}
    table = tmp_path / "kahlin_model.table"
    table.write_text(text or model_bench.table_text("tt", rails, points, samplers, 6.5))
    return table


def model_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "kit_cells", lambda netlist: "")
    return model_bench.Runs(tmp_path, "", "")


def test_model_reads_the_table_and_trims(tmp_path, monkeypatch):
    # Tap 15 is captured while 2000 + leaf 3 - setup 30 covers
    # 300 + 200 + 16 cells + 90, a margin of 331 - 13 code ps: code 25.
    # Leaf paths held at code 0 would give 20, and averaged over the
    # tabulated codes 23.
    code, line_ps = model_runs(tmp_path, monkeypatch).model_trim(model_table(tmp_path))
    assert code == 25
    assert line_ps == pytest.approx(16 * 135.0, abs=0.01)


def test_model_refuses_a_point_row_without_leaves(tmp_path, monkeypatch):
    text = model_table(tmp_path).read_text().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith("point 1 16 "))
    text[index] = " ".join(text[index].split()[:-4])
    table = model_table(tmp_path, "\n".join(text) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_runs(tmp_path, monkeypatch).model_trim(table)
