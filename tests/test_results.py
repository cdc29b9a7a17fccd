"""Results table tests"""

from pathlib import Path

import pytest

from lias import results

CASES = Path(__file__).resolve().parent / "cases"
CONFIGS = CASES / "configs"


def test_merges_both_figures_in_order():
    lines = results.merge(results.read_table(CASES / "table_schematic.md"), results.read_table(CASES / "table_extracted.md"))
    print("\n".join(lines))
    assert lines[2] == "| Output at 0.1 and 2 mA | at least 1.15, at most 1.25 V | 1.2014 | fast vdd=1.95 | 1.2021 | slow vdd=1.7 | met |"
    assert lines[3].startswith("| Enable to within 2% of final | at most 5 us | 3.7808 | slow | 4.9513 |")


def test_other_rows_fail():
    schematic = results.read_table(CASES / "table_schematic.md")
    with pytest.raises(ValueError, match="different rows"):
        results.merge(schematic[::-1], results.read_table(CASES / "table_extracted.md"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table_extracted.md").read_text().replace("| 4.9513 | us |", "| 4.9513 |"))
    with pytest.raises(ValueError, match="cannot read"):
        results.read_table(path)
    for folder, table in (("case.schematic", CASES / "table_schematic.md"), ("case", path)):
        (tmp_path / folder / "spec").mkdir(parents=True)
        (tmp_path / folder / "spec" / "table.md").write_text(table.read_text())
    assert results.main(["case", "--folder", str(tmp_path)]) == 1


def test_missing_table_fails(tmp_path):
    (tmp_path / "case" / "spec").mkdir(parents=True)
    (tmp_path / "case" / "spec" / "table.md").write_text((CASES / "table_extracted.md").read_text())
    assert results.main(["case", "--folder", str(tmp_path)]) == 1


def write_runs(folder, config, schematic, extracted):
    """Copy a schematic and an extracted table into a configuration's run folders."""
    for name, table in ((f"{config}.schematic", schematic), (config, extracted)):
        (folder / name / "spec").mkdir(parents=True)
        (folder / name / "spec" / "table.md").write_text((CASES / table).read_text())


def test_prints_both_runs(tmp_path, capsys):
    write_runs(tmp_path, "case", "table_schematic.md", "table_extracted.md")
    assert results.main(["case", "--folder", str(tmp_path), "--signoff", str(CONFIGS)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "| 3.7808 | slow | 4.9513 | slow |" in out
    assert out.count("== results of case, schematic from") == 1


def test_lost_schematic_figure_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table_schematic.md").read_text().replace(
        "| 3.7808 | us | slow | 3.7808 | 3.7808 | met on the schematic |", "|  | us |  |  |  | not measured |"))
    with pytest.raises(ValueError, match="no figure"):
        results.merge(results.read_table(path), results.read_table(CASES / "table_extracted.md"))


def test_unmeasured_row_may_be_absent_from_the_schematic_run(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table_extracted.md").read_text()
                    + "| Model against transistors | at most 20 |  | mV |  |  |  | not measured |\n")
    lines = results.merge(results.read_table(CASES / "table_schematic.md"), results.read_table(path))
    assert lines[-1] == "| Model against transistors | at most 20 mV |  |  |  |  | not measured |"


def test_left_out_row_reads_not_run():
    """A row named as left out of the schematic run reads "not run", and only that one may be missing."""
    schematic = results.read_table(CASES / "table_schematic.md")
    extracted = results.read_table(CASES / "table_extracted.md")
    name = schematic[0]["Row"]
    lines = results.merge(schematic[1:], extracted, {name})
    print(lines[2])
    assert lines[2].startswith(f"| {name} |") and "| not run |  |" in lines[2]
    with pytest.raises(ValueError, match="different rows"):
        results.merge(schematic[1:], extracted)


def test_mismatch_rows_read_not_run_without_samples(tmp_path):
    """Without samples the schematic run lacks the mismatch rows, which then read "not run"."""
    path = tmp_path / "table.md"
    path.write_text((CASES / "table_extracted.md").read_text()
                    + "| Output under mismatch | at least 1.15 | 1.2133 | V | fast sample 3 | 1.19 | 1.2133 | met |\n")
    extracted = results.read_table(path)
    schematic = results.read_table(CASES / "table_schematic.md")
    lines = results.merge(schematic, extracted, unsampled=True)
    print(lines[-1])
    assert lines[-1] == "| Output under mismatch | at least 1.15 V | not run |  | 1.2133 | fast sample 3 | met |"
    with pytest.raises(ValueError, match="different rows"):
        results.merge(schematic, extracted)


def test_ranges_print_as_tables_of_their_own(tmp_path, capsys):
    """The 0.9 V rows and the range-change rows leave the 1.2 V table, each part in its own."""
    write_runs(tmp_path, "ranges", "table_ranges_schematic.md", "table_ranges_extracted.md")
    assert results.main(["ranges", "--folder", str(tmp_path), "--signoff", str(CONFIGS)]) == 0
    out = capsys.readouterr().out
    print(out)
    tables = {}
    for block in out.split("== results of ")[1:]:
        heading, *lines = block.strip().split("\n")
        tables[heading.split(", schematic from")[0]] = [line.split(" | ")[0].lstrip("| ") for line in lines[2:]]
    assert tables == {
        "ranges, 1.2 V range": ["Output at 0.1 and 2 mA", "Enable to within 2% of final",
                                "Enable to within 2% of final"],
        "ranges, 0.9 V range": ["Output in the 0.9 V range at 0.1 and 2 mA",
                                "Undershoot in the 0.9 V range for a 0.1 to 2 mA step",
                                "Enable to within 2% of final in the 0.9 V range"],
        "ranges, range change": ["VSEL changed from 0.9 to 1.2 V while enabled, until VOUT enters 1.15 to 1.25 V"]}
    assert ("| Undershoot in the 0.9 V range for a 0.1 to 2 mA step | at most 150 mV "
            "| 92.7 | fast | 96.21 | fast | met |") in out


def test_table_of_another_configuration_fails(tmp_path, capsys):
    """A signing run whose rows differ from the configuration's cannot be split into ranges."""
    write_runs(tmp_path, "case", "table_ranges_schematic.md", "table_ranges_extracted.md")
    assert results.main(["case", "--folder", str(tmp_path), "--signoff", str(CONFIGS)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "the signing run has 7 rows, the configuration 2" in error
    shuffled = results.read_table(CASES / "table_ranges_extracted.md")
    shuffled[3], shuffled[4] = shuffled[4], shuffled[3]
    with pytest.raises(ValueError, match="row 4 of the signing run"):
        results.match(results.datasheet.rows("ranges", CONFIGS), shuffled)


def test_left_out_bench_reads_not_run(tmp_path, capsys):
    """Every row of a bench left out of the schematic run reads "not run", and the run fails without it."""
    write_runs(tmp_path, "ranges", "table_ranges_schematic.md", "table_ranges_extracted.md")
    table = tmp_path / "ranges.schematic" / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().split("\n")
                               if not line.startswith("| Enable to within 2% of final |")) + "\n")
    arguments = ["ranges", "--folder", str(tmp_path), "--signoff", str(CONFIGS)]
    assert results.main(arguments) == 1
    capsys.readouterr()
    assert results.main(arguments + ["--left-out", "wakeup"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.count("| Enable to within 2% of final | at most 5 us | not run |  |") == 1
    assert "| Enable to within 2% of final | at most 1 us | not run |  |" in out
    assert "| Enable to within 2% of final in the 0.9 V range | at most 5 us | 3.102 |" in out
