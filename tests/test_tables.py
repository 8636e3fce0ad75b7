import re

import pytest

from sielay import tables

HEADER = ["step", "input", "i_outp", "i_outn"]
GOOD = ("# written by ngspice\n"
        "# tt, vdd 1.8 V\n"
        "step input i_outp i_outn\n"
        " 0.000000000000e+00  1.200000000000e+00  3.000001200000e-06 -3.000001200000e-06 \n"
        " 0.000000000000e+00 -1.200000000000e+00 -2.990753190136e-06  2.990753190136e-06 \n"
        " 1.000000000000e+00  1.200000000000e+00  2.125000000000e-06 -2.125000000000e-06 \n")


def place(tmp_path, text):
    path = tmp_path / "distortion.dat"
    path.write_text(text)
    return path


def refused(path, words):
    with pytest.raises(tables.TableError) as raised:
        tables.read(path, HEADER)
    message = str(raised.value)
    assert message.startswith(str(path))
    assert words in message
    return message


def with_line(line_number, text):
    lines = GOOD.split("\n")
    lines[line_number - 1] = text
    return "\n".join(lines)


# a good table

def test_good_table_is_read_back_exactly(tmp_path):
    rows = tables.read(place(tmp_path, GOOD), HEADER)

    assert [row.line for row in rows] == [4, 5, 6]
    assert rows[0].fields == ("0.000000000000e+00", "1.200000000000e+00", "3.000001200000e-06", "-3.000001200000e-06")
    assert [row.values for row in rows] == [
        (0.0, 1.2, 3.0000012e-06, -3.0000012e-06),
        (0.0, -1.2, -2.990753190136e-06, 2.990753190136e-06),
        (1.0, 1.2, 2.125e-06, -2.125e-06),
    ]


def test_header_alone_gives_no_rows(tmp_path):
    assert tables.read(place(tmp_path, "step input i_outp i_outn\n"), HEADER) == []


def test_line_numbers_count_newlines_only(tmp_path):
    text = GOOD.replace("# tt, vdd 1.8 V", "# tt\x0cvdd 1.8 V").replace("-2.990753190136e-06 ", "-2.99x ")
    message = refused(place(tmp_path, text), "line 5: i_outp")
    assert "is not a number" in message


# files that give no table

def test_missing_file(tmp_path):
    refused(tmp_path / "distortion.dat", "is missing")


def test_empty_file(tmp_path):
    refused(place(tmp_path, ""), "is empty")


def test_cut_off_file(tmp_path):
    refused(place(tmp_path, GOOD[:-30]), "line 6 does not end with a newline, so the file was cut off")


def test_comment_lines_alone(tmp_path):
    refused(place(tmp_path, "# written by ngspice\n# tt\n"), "line 2: the file ends before the header")


# headers

def test_missing_column(tmp_path):
    message = refused(place(tmp_path, with_line(3, "step input i_outn")), "line 3: the first line must be")
    assert "not 'step input i_outn'" in message


def test_extra_column(tmp_path):
    refused(place(tmp_path, with_line(3, "step input i_outp i_outn i_inp")), "line 3: the first line must be")


def test_comment_after_the_header(tmp_path):
    refused(place(tmp_path, with_line(4, "# phase 0")), "line 4: 3 fields where 4 are expected")


# points

def test_truncated_table(tmp_path):
    refused(place(tmp_path, with_line(5, " 0.0 -1.2 -2.99e-06")), "line 5: 3 fields where 4 are expected")


def test_blank_line(tmp_path):
    refused(place(tmp_path, with_line(5, "")), "line 5: 0 fields where 4 are expected")


def test_garbled_number(tmp_path):
    text = GOOD.replace("2.125000000000e-06 ", "2.125000000000e-0.6 ")
    refused(place(tmp_path, text), "line 6: i_outp '2.125000000000e-0.6' is not a number")


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "-inf"])
def test_not_finite(tmp_path, word):
    text = with_line(5, f" 0.0 -1.2 {word} 2.99e-06")
    refused(place(tmp_path, text), f"line 5: i_outp is {word}")


# the scripts' own fields

def test_whole():
    assert tables.whole("7.000000000000e+00", "step", 3) == 7
    assert tables.number("-1.5e-06", "i_outp", 3) == -1.5e-06


@pytest.mark.parametrize("text, message", [
    ("7.5", "line 3: step 7.5 is not a whole number"),
    ("seven", "line 3: step 'seven' is not a number"),
    ("inf", "line 3: step is inf"),
])
def test_bad_whole(text, message):
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.whole(text, "step", 3)


# printed figures

RUN = "Doing analysis at TEMP = 27.000000\ndut_ff = 894.4\nmodel_ff = 856.452  \nNote: Simulation executed\n"


def test_figures_read_back():
    assert tables.figures(RUN, ("dut_ff", "model_ff"), "run") == {"dut_ff": 894.4, "model_ff": 856.452}


@pytest.mark.parametrize("old, new, words", [
    ("dut_ff = 894.4\n", "dut_ff = 894.4\ndut_ff = 894.5\n", "run: dut_ff is printed twice"),
    ("dut_ff = 894.4", "dut_ff = 89x.4", "run: dut_ff = 89x.4 is not a number"),
    ("dut_ff = 894.4", "dut_ff = 894.4 fF", "run: dut_ff = 894.4 fF is not a number"),
    ("dut_ff = 894.4", "dut_ff = -inf", "run: dut_ff = -inf is not finite"),
    ("model_ff = 856.452  \n", "", "run: no model_ff in the output"),
])
def test_garbled_figures_fail(old, new, words):
    assert old in RUN
    with pytest.raises(tables.TableError) as error:
        tables.figures(RUN.replace(old, new), ("dut_ff", "model_ff"), "run")
    assert str(error.value) == words
