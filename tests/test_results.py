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
