from measure.results import main, table


def run_table(tmp_path, limits, values):
    """Table text from a limits file and a values.csv given as text."""
    config = tmp_path / "limits.toml"
    config.write_text(limits)
    records = tmp_path / "values.csv"
    records.write_text("row,where,value,unit,netlist\n" + values)
    return table(records, [config], "signoff run x")


def test_table_lists_each_corner(tmp_path):
    text = run_table(tmp_path,
                     '[[spec]]\nname = "gain"\nfigure = "int1.gain_db"\nmin = 60\nunit = "dB"\n'
                     '[[spec]]\nname = "pole"\nfigure = "int1.pole_mhz"\nmin = 80\nunit = "MHz"\n',
                     "gain,tt,70.5,dB,schematic\ngain,ss_hot,66.25,dB,schematic\n")
    assert "| gain | int1.gain_db | >= 60 | 70.5 |  | 66.25 |  | dB | schematic |" in text
    assert "Not measured in this run: pole." in text


def test_mismatch_row_shows_both_bounds(tmp_path):
    text = run_table(tmp_path,
                     '[[spec]]\nname = "offset"\nfigure = "offset.offset_mv"\nmin = -8\nmax = 8\n'
                     'samples = 30\nstatistic = "3sigma"\nunit = "mV"\n',
                     'offset,"tt, 3sigma of 30 samples",4.42,mV,schematic\n'
                     'offset,"tt, 3sigma of 30 samples",-4.41,mV,schematic\n')
    assert "| -4.41 to 4.42 |  |  |  | mV | schematic |" in text


def test_missing_values_fail(tmp_path):
    assert main([str(tmp_path / "none.csv")]) == 1


def test_comparison_lists_both_runs(tmp_path):
    from measure.compare import table as comparison
    config = tmp_path / "limits.toml"
    config.write_text('[[spec]]\nname = "pole"\nfigure = "int1.pole_mhz"\nmin = 80\nunit = "MHz"\n')
    schematic = tmp_path / "schematic.csv"
    schematic.write_text("row,where,value,unit,netlist\npole,tt,200,MHz,schematic\npole,ss_hot,160,MHz,schematic\n")
    extracted = tmp_path / "extracted.csv"
    extracted.write_text("row,where,value,unit,netlist\npole,tt,150,MHz,schematic\n")
    text = comparison(schematic, extracted, [config], ["pole"], "run a", "run b")
    assert "| pole | int1.pole_mhz | >= 80 | tt | 200 | 150 | -25.0 % | MHz |" in text
    assert "Measured in one run only: pole at ss_hot." in text


def test_comparison_refuses_a_garbled_file(tmp_path):
    from measure.results import read_values as read
    garbled = tmp_path / "values.csv"
    garbled.write_text("nothing here\n")
    try:
        read(garbled)
    except ValueError as error:
        assert "not a values.csv" in str(error)
    else:
        raise AssertionError("a garbled values.csv was read")


def test_extracted_cells_are_named(tmp_path):
    run = tmp_path / "int1" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench int1\n* int1_ota, extracted by Magic\n.subckt int1_ota\n")
    text = run_table(tmp_path, '[[spec]]\nname = "gain"\nfigure = "int1.gain_db"\nmin = 60\nunit = "dB"\n',
                     "gain,tt,70.5,dB,schematic\n")
    assert "| dB | int1_ota extracted, the rest schematic |" in text


def test_cells_of_the_projects_extraction_are_named(tmp_path):
    run = tmp_path / "int1" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench int1\n* int1_sc, extracted by the project\n"
                                     "* int1_sc\n.subckt int1_sc\n")
    text = run_table(tmp_path, '[[spec]]\nname = "gain"\nfigure = "int1.gain_db"\nmin = 60\nunit = "dB"\n',
                     "gain,tt,70.5,dB,schematic\n")
    assert "| dB | int1_sc extracted, the rest schematic |" in text


def test_model_and_logic_rows_name_their_source(tmp_path):
    text = run_table(tmp_path,
                     '[[spec]]\nname = "sndr"\nfigure = "model.sndr_db"\nmin = 60\nunit = "dB"\n'
                     '[[spec]]\nname = "bench"\nfigure = "decimator.failures"\nmax = 0\n',
                     "sndr,tt,59.8,dB,schematic\nbench,tt,0,,configured\n")
    assert "| sndr | model.sndr_db | >= 60 | 59.8 |  |  |  | dB | model, with block figures from schematic |" in text
    assert "| RTL in Icarus |" in text


def test_before_and_after_flags_a_move_past_a_tenth_of_the_margin(tmp_path):
    from measure.compare import table as comparison
    config = tmp_path / "limits.toml"
    config.write_text('[[spec]]\nname = "pm"\nfigure = "int1.pm_deg"\nmin = 45\nunit = "deg"\n')
    before = tmp_path / "before.csv"
    before.write_text("row,where,value,unit,netlist\npm,tt,92,deg,schematic\npm,ss_hot,60,deg,schematic\n")
    after = tmp_path / "after.csv"
    after.write_text("row,where,value,unit,netlist\npm,tt,96,deg,schematic\npm,ss_hot,62,deg,schematic\n")
    text = comparison(before, after, [config], ["pm"], "run a", "run b", labels=("Before", "After"))
    assert "| pm | int1.pm_deg | >= 45 | tt | 92 | 96 | +4.3 % | deg |" in text
    assert "| ss_hot | 60 | 62 | +3.3 % (over a tenth of the margin) | deg |" in text
    assert "Moved by more than a tenth of the margin: pm at ss_hot." in text
