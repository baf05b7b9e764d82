# Accuracy report tests

import csv
import shutil
import statistics
from pathlib import Path

import pytest

from worstarc.cli import main
from worstarc.checks.report import (METHODS, Point, ReportError, gap_cases, gap_lines, histogram, median, read_playback,
                              timing_error, worst, write_report)

CASES = Path(__file__).parent / "cases" / "report"
CORNER = "typ_1p20V_25C"


def kit_path(corner):
    return CASES / "kit.lib"


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(CASES / "run", folder)
    return folder


def run_report(build):
    page = build / "reports" / "report.md"
    write_report(build, page, [CORNER], "worstarc report", kit_path=kit_path)
    return page


def expect_error(build, *fragments):
    with pytest.raises(ReportError) as caught:
        run_report(build)
    message = str(caught.value)
    print(f"  fails as it must: {message}")
    for fragment in fragments:
        assert fragment in message
    assert not (build / "reports" / "report.md").exists()


def test_histogram_counts_and_median():
    values = [-3.0, 1.0, 2.0, 5.0, 0.5]
    for order in (values, values[::-1]):
        counts, edges = histogram(order, bins=5)
        print(f"histogram of {order}: {counts} over {edges}")
        assert edges == [-5.0, -3.0, -1.0, 1.0, 3.0, 5.0]
        assert counts == [0, 1, 1, 2, 1]
        assert median(order) == 1.0
    assert median([4.0, -2.0, 1.0, 3.0]) == 2.0


def test_worst_is_the_largest_magnitude():
    points = [Point(2.0, "two", "delay"), Point(-1.0, "minus one", "slew"), Point(3.5, "three", "delay")]
    for order in (points, points[::-1]):
        print(f"worst of {[p.error for p in order]}: {worst(order)}")
        assert worst(order).name == "three"

    # check that a negative error of larger magnitude wins, with its sign
    points = [Point(4.0, "plus", "delay"), Point(-6.0, "minus", "slew")]
    for order in (points, points[::-1]):
        found = worst(order)
        assert (found.name, found.error) == ("minus", -6.0)


def test_error_definitions():
    assert timing_error("delay", 110.0, 90.0, 100.0, "here") == pytest.approx(10.0)
    assert timing_error("slew", 95.0, 90.0, 100.0, "here") == 0.0
    assert timing_error("slew", 81.0, 90.0, 100.0, "here") == pytest.approx(-10.0)
    assert timing_error("slew", 105.0, 100.0, 90.0, "here") == pytest.approx(5.0)


def test_whole_report_is_written_and_repeats(build):
    page = run_report(build)
    text = page.read_text()
    print(text[:600])
    assert text.startswith("# Accuracy of the written libraries\n\nGenerated file: `worstarc report`")
    assert "1,234 ngspice transients" in text
    for name in ("sg13g2_ebufn_2/typ_1p20V_25C/delay/A-Z/fall", "sg13g2_ebufn_2/typ_1p20V_25C/slew/TE_B-Z~neg/rise"):
        assert f"| {name} |" in text
    assert "| Three-state disable | typ_1p20V_25C | the kit | 16 |" in text
    assert "| Receiver capacitance | typ_1p20V_25C | ngspice | 4 |" in text
    figures = sorted(p.name for p in (page.parent / "report").glob("*.png"))
    assert len(figures) == 8
    for name in figures:
        assert f"](report/{name})" in text
    gap = list(csv.DictReader((build / "reports" / "gap.csv").open()))
    assert len(gap) == 4

    # run again and compare the bytes
    first = {p.name: p.read_bytes() for p in (page.parent / "report").glob("*.png")}
    run_report(build)
    assert page.read_text() == text
    assert {p.name: p.read_bytes() for p in (page.parent / "report").glob("*.png")} == first
    print(f"page and {len(figures)} figures written twice, the same")


def test_gap_figure_comes_from_its_rows():
    path = CASES / "run" / "reports" / "playback.csv"
    lines = gap_lines(gap_cases(read_playback(path, [CORNER]), path), [CORNER])
    short = next(line for line in lines if line.net == "short")

    # work out CCS playback's far-end delay on the net and on the lumped loads from the rows
    rows = list(csv.DictReader(path.open()))
    far = [r for r in rows if r["net"] == "short" and r["node"] == "far"]
    lumped = [r for r in rows if r["case"].endswith("/short/net_total")]
    error = lambda r: 100 * (float(r["ccs_delay_ps"]) - float(r["spice_delay_ps"])) / float(r["spice_delay_ps"])
    assert len(far) == 2 and len(lumped) == 2
    on_net, on_lumped = statistics.median(map(error, far)), statistics.median(map(error, lumped))
    print(f"short: CCS far-end delay {short.medians[METHODS[0][0]][0]:+.3f} % on the net, "
          f"{short.medians[METHODS[0][0]][2]:+.3f} % lumped; from the rows {on_net:+.3f} and {on_lumped:+.3f}")
    assert short.medians["CCS playback"][0] == pytest.approx(on_net)
    assert short.medians["CCS playback"][2] == pytest.approx(on_lumped)
    assert (short.cases, short.far_ends) == (2, 2)
    assert short.delay_range == (40.0, 52.0)


def _rewrite(path, change):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


def test_missing_report_json_fails(build):
    path = build / "signoff" / "worstarc" / "report.json"
    path.unlink()
    expect_error(build, f"{path}: missing")


def test_garbled_csv_line_fails(build):
    path = build / "reports" / "playback.csv"
    _rewrite(path, lambda lines: lines[:2] + [lines[2].replace(",50.000,", ",5O.000,", 1)] + lines[3:])
    expect_error(build, f"{path}:3:", "5O.000")


def test_short_csv_line_fails(build):
    path = build / "reports" / "receiver.csv"
    _rewrite(path, lambda lines: lines[:4] + [lines[4].rsplit(",", 1)[0] + "\n"])
    expect_error(build, f"{path}:5:", "6 fields where the header has 7")


def test_empty_class_fails(build):
    path = build / "signoff" / "worstarc" / "models" / f"reference.{CORNER}.csv"
    _rewrite(path, lambda lines: [line for line in lines if "@" not in line])
    expect_error(build, "when states", "the kit", CORNER)


def test_missing_column_fails(build):
    path = build / "reports" / "playback.csv"
    _rewrite(path, lambda lines: [line.rsplit(",", 2)[0] + "," + line.rsplit(",", 1)[1] for line in lines])
    expect_error(build, f"{path}:1: no column rc_case")


def test_paths_report_without_rows_fails(build):
    path = build / "reports" / "paths_ccs_ceff.md"
    _rewrite(path, lambda lines: [line for line in lines if "typ_1p20V_25C |" not in line])
    expect_error(build, f"{path}: the path table has no rows")


def test_rc_case_without_lumped_row_fails(build):
    path = build / "reports" / "playback.csv"
    _rewrite(path, lambda lines: [line for line in lines if "fanout_200um/net_total" not in line])
    expect_error(build, "fanout_200um has no lumped row")


def test_doc_needs_a_run_name(capsys):
    assert main(["report", "--doc"]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "--run" in message


@pytest.mark.parametrize("outcome", ["listed", "pass"])
def test_net_whose_vectors_are_all_left_out(tmp_path, outcome):
    # drop CCS from every row of the net short, as a pending row that leaves its vectors out does
    source = CASES / "run" / "reports" / "playback.csv"
    rows = list(csv.DictReader(source.open()))
    for row in rows:
        if row["case"].startswith(tuple(r["rc_case"] for r in rows if r["net"] == "short")):
            row.update(ccs_delay_ps="", ccs_slew_ps="", outcome=outcome)
    path = tmp_path / "playback.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    cases = gap_cases(read_playback(path, [CORNER]), path)
    print(f"short without CCS, rows {outcome}")
    if outcome == "pass":
        with pytest.raises(ReportError, match=f"^CCS playback has no delay on the net on short at {CORNER}$"):
            gap_lines(cases, [CORNER])
        return
    short = next(line for line in gap_lines(cases, [CORNER]) if line.net == "short")
    assert short.medians["CCS playback"] == (None, None, None, None)
    assert all(value is not None for value in short.medians["NLDM through Ceff"])


def test_a_group_without_when_beside_when_groups_fails(build):
    path = build / "signoff" / "worstarc" / "models" / "reference.typ_1p20V_25C.csv"
    _rewrite(path, lambda lines: lines + ["sg13g2_xor2_1,A-X,combinational,cell_rise,0 0,30.9,30.0\n"])
    expect_error(build, "sg13g2_xor2_1 A-X: a group without when beside the arc's when groups")
