"""Document tables"""

import json
import re
from pathlib import Path

import pytest

from kodal import liberty, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "tables"


def flip_flop():
    return liberty.read(CASES / "flip_flop.lib").first("cell", "kodal_dff_1")


def cells_of(lines):
    """Rows of a list table, as lists of cells."""
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


# Liberty figures

@pytest.mark.parametrize("pins", [["D", "D_N"], ["D_N", "D"]])
def test_setup_is_the_greatest_entry_of_either_pin(pins):
    """D's greatest setup entry is 0.20 and D_N's 0.30; D's greatest hold entry is 0.80 and D_N's 0.72."""
    assert tables.constraint(flip_flop(), pins, "setup_falling") == pytest.approx(0.30)
    assert tables.constraint(flip_flop(), pins, "hold_falling") == pytest.approx(0.80)


def test_missing_constraint_fails():
    with pytest.raises(tables.TableError, match="no recovery_falling table"):
        tables.constraint(flip_flop(), ["D"], "recovery_falling")


def test_missing_pin_fails():
    with pytest.raises(tables.TableError, match="no pin SET_B"):
        tables.constraint(flip_flop(), ["SET_B"], "setup_falling")


def test_delay_is_read_at_the_middle_of_the_table():
    assert tables.middle_entry(flip_flop(), "Q", "cell_rise") == (pytest.approx(0.25), 0.12, 0.003)
    assert tables.middle_entry(flip_flop(), "Q", "cell_fall")[0] == pytest.approx(0.85)


def test_missing_arc_fails():
    with pytest.raises(tables.TableError, match="no single cell_rise table from CLK to D"):
        tables.middle_entry(flip_flop(), "D", "cell_rise")


def test_input_pairs_are_apart_by_the_share_of_the_larger_in_either_order():
    """D and D_N are 1.00 and 1.25 fF, 20% apart; A and A_N are 2.0 and 1.6 fF, also 20% apart."""
    rows = cells_of(tables.input_pair_table({"tt": liberty.read(CASES / "flip_flop.lib")}))
    assert rows[1:] == [["kodal_dff_1", "D and D_N", "1.00 fF", "1.25 fF", "20.0%"],
                        ["kodal_nor2_1", "A and A_N", "2.00 fF", "1.60 fF", "20.0%"]]


def test_missing_corner_fails(tmp_path):
    (tmp_path / "kodal_tt.lib").write_text((CASES / "flip_flop.lib").read_text())
    with pytest.raises(tables.TableError, match="kodal_ss.lib does not exist"):
        tables.libraries(tmp_path)


def test_garbled_library_fails(tmp_path):
    for corner in tables.CORNERS:
        (tmp_path / f"kodal_{corner}.lib").write_text((CASES / "flip_flop.lib").read_text()[:400])
    with pytest.raises(liberty.LibertyError):
        tables.libraries(tmp_path)


# Cells against the kit

VIEWS = CASES / "views"


def test_cell_area_devices_and_ratio():
    """11.04 by 5.44 um is 60.06 um2 over 4 devices, 15.01 um2 each, 16.0 times the kit's 1.38 by 2.72 um."""
    width, height = tables.macro_size((VIEWS / "kodal_nand2_1.lef").read_text(), "kodal_nand2_1")
    assert (width, height) == (11.04, 5.44)
    assert tables.device_count((VIEWS / "kodal_nand2_1.cdl").read_text(), "kodal_nand2_1") == 4
    kit = tables.macro_size((VIEWS / "kit.lef").read_text(), "sky130_fd_sc_hd__nand2_1")
    assert width * height / (kit[0] * kit[1]) == pytest.approx(16.0, abs=0.05)


def test_macro_without_size_fails():
    with pytest.raises(tables.TableError, match="no SIZE of sky130_fd_sc_hd__nor2_1"):
        tables.macro_size((VIEWS / "kit.lef").read_text(), "sky130_fd_sc_hd__nor2_1")


def test_subcircuit_without_devices_fails():
    with pytest.raises(tables.TableError, match="holds no device"):
        tables.device_count(".subckt kodal_nand2_1 A Y\n* nothing\n.ends\n", "kodal_nand2_1")


def test_missing_kit_lef_fails(tmp_path):
    with pytest.raises(tables.TableError, match="does not exist"):
        tables.cell_table(VIEWS, VIEWS, tmp_path / "nokit.lef")


# Extracted pairs

def test_node_capacitance_adds_wiring_and_junctions():
    """TA carries 2.0 fF of wiring and the drain of X0, 0.1 um2 and 1 um at 1.3397 fF/um2 and 0.0367 fF/um."""
    wiring, junction = tables.node_capacitance(CASES / "extracted.spice")
    assert wiring["TA"] + junction["TA"] == pytest.approx(2.0 + 0.133975 + 0.036735, abs=1e-5)
    assert wiring["TM"] + junction["TM"] == pytest.approx(0.1 + 0.267950 + 0.073471, abs=1e-5)
    assert wiring["TD"] == pytest.approx(0.1)


def test_unknown_device_model_fails(tmp_path):
    path = tmp_path / "kodal_nand2_1.spice"
    path.write_text((CASES / "extracted.spice").read_text().replace("nfet_01v8 ad=0.1 pd=1 as=0.2", "nfet_nokit ad=0.1 pd=1 as=0.2"))
    with pytest.raises(tables.TableError, match="no junction capacitance for sky130_fd_pr__nfet_nokit"):
        tables.node_capacitance(path)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(tables.TableError, match="kodal_nand2_1.spice does not exist"):
        tables.pair_table(tmp_path)


# Routed block

def write_metrics(folder, finish=None):
    logs = folder / tables.FLOW_LOGS
    logs.mkdir(parents=True)
    found = {"finish__design__die__area": 5220.0, "finish__design__core__area": 3753.6,
             "finish__design__instance__area": 1919.3, "finish__design__instance__utilization": 0.511,
             "finish__design__instance__count__class:tap_cell": 72, "finish__timing__setup__ws": 1.2102,
             "finish__timing__hold__ws": -0.0471}
    found.update(finish or {})
    (logs / "6_report.json").write_text(json.dumps({key: value for key, value in found.items() if value is not None}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__wirelength": 1584,
                                                     "detailedroute__route__drc_errors": 0,
                                                     "detailedroute__antenna__violating__nets": 0}))
    (logs / "3_5_place_dp.json").write_text(json.dumps({"detailedplace__route__wirelength__estimated": 1255.85}))
    report = folder / "report.txt"
    report.write_text("inst capture0 kodal_dff_1 0 0 1 1 MX\ninst gate0 kodal_nand2_1 0 0 1 1 R0\n"
                      "inst tap0 sky130_fd_sc_hd__tapvpwrvgnd_1 0 0 1 1 R0\ninst capture1 kodal_dff_1 0 0 1 1 R0\n")
    return report


def test_block_figures_come_from_the_metrics(tmp_path):
    rows = dict(cells_of(tables.block_table(tmp_path, write_metrics(tmp_path)))[1:])
    print(rows)
    assert rows["kodal instances"] == "2 kodal_dff_1, 1 kodal_nand2_1"
    assert rows["instances of class tap_cell"] == "72"
    assert rows["design area"] == "1919 um2, 51% of the core"
    assert rows["worst hold slack at tt"] == "-0.047 ns"


def test_block_without_a_metric_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no finish__timing__hold__ws"):
        tables.block_table(tmp_path, write_metrics(tmp_path, {"finish__timing__hold__ws": None}))


def test_block_without_metrics_fails(tmp_path):
    with pytest.raises(tables.TableError, match="6_report.json does not exist"):
        tables.block_table(tmp_path, tmp_path / "report.txt")


# Recorded spec benches

def spec_folder(folder):
    for corner, margin in (("tt", 150.0), ("ss", 300.0)):
        (folder / "handoff" / corner).mkdir(parents=True)
        (folder / "handoff" / corner / "post.log").write_text(f"errors = 0\nmargin_ps = {margin}\n")
    for sample, (errors, margin) in enumerate([(0, 120.0), (1, 90.0), (0, 140.0)], 1):
        where = folder / "handoff" / f"tt_sample_{sample}"
        where.mkdir()
        (where / "post.log").write_text(f"errors = {errors}\nmargin_ps = {margin}\n")
        (where / "run.log").write_text("Doing analysis at TEMP = 25.000000\nvout = 3\n")
    (folder / "balance" / "tt").mkdir(parents=True)
    (folder / "balance" / "tt" / "command.log").write_text("balance: kodal_nand2_1\nnand2_1_ned = 0.0150431\n")
    return folder


def test_spec_record_keeps_the_printed_figures_only(tmp_path):
    text = tables.record_spec(spec_folder(tmp_path), "the run of commit 1234567")
    print(text)
    run, lines = tables.read_record(write(tmp_path / "record.txt", text), "record-spec")
    found = tables.spec_figures(lines)
    assert run == "the run of commit 1234567"
    assert found["balance", "tt", "nand2_1_ned"] == pytest.approx(0.0150431)
    assert found["handoff", "tt_sample_2", "errors"] == 1
    assert not any(name == "vout" for _, _, name in found)


def write(path, text):
    path.write_text(text)
    return path


def test_handoff_samples_count_errors_and_take_least_and_median():
    """Margins 120, 90 and 140 ps in two orders: least 90, median 120; one sample of three went wrong."""
    for margins in ((120.0, 90.0, 140.0), (140.0, 120.0, 90.0)):
        found = {}
        for corner in tables.CORNERS:
            found["handoff", corner, "errors"] = 0
            found["handoff", corner, "margin_ps"] = 200.0
            for sample, margin in enumerate(margins, 1):
                found["handoff", f"{corner}_sample_{sample}", "errors"] = 1 if margin == 90.0 else 0
                found["handoff", f"{corner}_sample_{sample}", "margin_ps"] = margin
        rows = cells_of(tables.handoff_table(found))
        assert rows[1] == ["tt", "0", "200.0 ps", "1 of 3", "90.0 ps", "120.0 ps"]


def test_handoff_without_samples_fails():
    found = {("handoff", corner, name): 0.0 for corner in tables.CORNERS for name in ("errors", "margin_ps")}
    with pytest.raises(tables.TableError, match="no handoff mismatch sample at tt"):
        tables.handoff_table(found)


def test_path_table_gives_each_corner():
    found = {}
    for at, corner in enumerate(tables.CORNERS):
        found |= {("path", corner, "period_ns"): 3.81 - at, ("path", corner, "sta_arrival_ns"): 2.5337,
                  ("path", corner, "arrival_ns"): 2.43399, ("path", corner, "wrong_captures"): float(at)}
    rows = cells_of(tables.path_table(found))
    print(f"tables: path rows {rows[1:]}")
    assert rows[1] == ["tt", "3.81 ns", "2.534 ns", "2.434 ns", "0 of 32"]
    assert rows[3][0] == "ff" and rows[3][4] == "2 of 32"


def test_path_table_without_a_figure_fails():
    found = {("path", corner, name): 1.0 for corner in tables.CORNERS for name in ("period_ns", "sta_arrival_ns", "arrival_ns")}
    with pytest.raises(tables.TableError, match="no path tt wrong_captures"):
        tables.path_table(found)


def test_balance_without_a_figure_fails():
    with pytest.raises(tables.TableError, match="no balance tt nand2_1_ned"):
        tables.balance_table({})


@pytest.mark.parametrize("line, words", [
    ("balance tt nand2_1_ned 0.015", "not BENCH WHERE NAME = VALUE"),
    ("balance tt nand2_1_ned = low", "without a number"),
])
def test_garbled_spec_record_fails(line, words):
    with pytest.raises(tables.TableError, match=words):
        tables.spec_figures([line])


def test_record_of_another_kind_fails(tmp_path):
    path = write(tmp_path / "record.txt", "# Recorded by python -m kodal.tables record-ci from a run\n")
    with pytest.raises(tables.TableError, match="does not begin"):
        tables.read_record(path, "record-spec")


def test_missing_record_fails(tmp_path):
    with pytest.raises(tables.TableError, match="does not exist"):
        tables.read_record(tmp_path / "record.txt", "record-spec")


# Recorded CI runs

def ci_found():
    text = tables.record_ci((CASES / "ci_log.txt").read_text(), "a run of the case")
    return tables.ci_entries(text.splitlines()[1:])


def test_ci_stages_add_user_and_system_time():
    """Expected from the case log: tt characterisation 110 + 10 s, signoff 700 + 20 s, the whole run
    20 minutes and 30 s of processor time over 720.5 s of wall time."""
    rows = {row[0]: row[1:] for row in cells_of(tables.ci_stage_table(ci_found()))[1:]}
    print(rows)
    assert rows["characterisation at tt"] == ["60 s", "2.0"]
    assert rows["signoff run"] == ["400 s", "12.0"]
    assert rows["make check, untimed steps included"] == ["700 s", "not timed"]
    assert rows["whole CI run"] == ["720 s (12.0 minutes)", "20.5"]


def test_cell_cost_is_the_mean_over_corners():
    """kodal_nand2_1 takes 60, 48 and 30 s at tt, ss and ff: 46 s, 0.77 core-minutes, for each corner."""
    rows = cells_of(tables.cell_cost_table(ci_found()))
    assert rows[1] == ["kodal_nand2_1", "60 s", "48 s", "30 s", "0.77"]
    groups = cells_of(tables.group_cost_table(ci_found()))
    assert groups[1] == ["kodal_nand2_1", "90 s", "42 s", "none", "6 s"]


def test_signoff_checks_keep_their_order_and_status():
    rows = cells_of(tables.signoff_check_table(ci_found()))
    assert rows[1:] == [["lock", "PASS", "0 s"], ["spec", "OPEN", "300 s"]]


def test_log_without_timed_steps_fails():
    with pytest.raises(tables.TableError, match="no timed step"):
        tables.record_ci("== tools (10:00:00)\nci: make check took 700 s\n", "a run")


def test_garbled_ci_record_fails():
    with pytest.raises(tables.TableError, match="no CI timing"):
        tables.ci_entries(["time: test took a while"])


def test_ci_record_without_a_stage_fails():
    lines = [line for line in tables.record_ci((CASES / "ci_log.txt").read_text(), "a run").splitlines()[1:]
             if "signoff took" not in line]
    with pytest.raises(tables.TableError, match="no timed step signoff"):
        tables.ci_stage_table(tables.ci_entries(lines))


# Committed tables

def test_makefile_writes_every_table():
    found = re.search(r"^TABLES := \$\(addprefix build/doc/,(.*?)\)$", (ROOT / "Makefile").read_text(), re.M | re.S)
    assert found is not None, "the Makefile sets no TABLES"
    names = [Path(word).stem for word in found[1].replace("\\", " ").split()]
    assert names == list(tables.TABLES)


@pytest.mark.parametrize("name", list(tables.TABLES))
def test_committed_table_names_its_generator_and_is_used(name):
    path = ROOT / "doc" / "generated" / f"{name}.rst"
    assert path.is_file(), f"{path} is missing; run make views"
    assert path.read_text().startswith(".. Generated by python -m kodal.tables from ")
    users = [doc.name for doc in (ROOT / "doc").glob("*.rst") if f".. include:: generated/{name}.rst" in doc.read_text()]
    assert users, f"no document includes generated/{name}.rst"


def test_records_name_their_run():
    for path in (ROOT / tables.SPEC_RECORD, ROOT / tables.CI_RECORD):
        kind = "record-spec" if path.name == tables.SPEC_RECORD.name else "record-ci"
        run, lines = tables.read_record(path, kind)
        print(f"{path.name}: {run}, {len(lines)} lines")
        assert re.search(r"\bcommit [0-9a-f]{7}\b", run)
