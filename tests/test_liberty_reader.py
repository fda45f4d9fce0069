"""The Liberty reader (views.liberty.parse_liberty, table_values), which the grader runs on a
student's file: every group knows its line, and text it cannot read is an error naming the line,
never a table of zeros or a crash."""
import pytest

from avantlatch.flow import LIB, VIEW_FILES
from avantlatch.views.liberty import MAX_DEPTH, LibertyError, parse_liberty, table_values

TABLE = '''library (x) {
  cell (c) {
    pin (Q) {
      timing () {
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2, 3");
          values ("1, 2, 3", \\
                  "4, 5, 6");
        }
      }
    }
  }
}
'''


def walk(group):
    yield group
    for child in group.groups:
        yield from walk(child)


def test_every_group_of_our_liberty_knows_its_line():
    text = (LIB / VIEW_FILES["typ"]).read_text()
    lines = text.splitlines()
    groups = list(walk(parse_liberty(text)))
    assert len(groups) > 100
    assert all(lines[g.line - 1].lstrip().startswith(f"{g.kind} (") for g in groups)


def test_a_table_reads_with_its_line():
    table = parse_liberty(TABLE).find("cell")[0].find("pin")[0].find("timing")[0].find("cell_rise")[0]
    assert table.line == 5
    assert table_values(table) == ([0.1, 0.2], [1.0, 2.0, 3.0], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])


@pytest.mark.parametrize("text, line, said", [
    (TABLE.replace("    pin (Q) {\n", "    pin (Q) {\n      @ ; ! {\n"), 4, "unexpected"),
    (TABLE.rsplit("}", 2)[0], 2, "the text ends inside this cell group (a '}' is missing)"),
    (TABLE.split("index_1")[0] + "index_1 (", 5, "the text ends inside this cell_rise group"),
    ("library (x", 1, "the text ends inside a statement"),
    (TABLE + "}\n", 15, "a '}' that closes no group"),
    ("cell (c) {\n}\n", 1, "expected one library group, found 0"),
    (TABLE.replace('values ("1, 2, 3"', 'values ("1, 2, 3" "'), 9, "cannot read Liberty near"),
])
def test_text_that_is_not_liberty_names_its_line(text, line, said):
    with pytest.raises(LibertyError) as err:
        parse_liberty(text)
    assert err.value.line == line and said in err.value.message, str(err.value)


@pytest.mark.parametrize("change, said", [
    (('"4, 5, 6"', '"4, five, 6"'), "cell_rise values: could not convert"),
    (('"4, 5, 6"', '"4, 5"'), "values of 2 rows of [2, 3] for 2 index_1 by 3 index_2 entries"),
    (('"0.1, 0.2"', '"0.1, 0.2, 0.3"'), "values of 2 rows of [3] for 3 index_1 by 3 index_2 entries"),
])
def test_a_table_that_does_not_read_names_its_line(change, said):
    table = parse_liberty(TABLE.replace(*change)).find("cell")[0].find("pin")[0].find("timing")[0].find("cell_rise")[0]
    with pytest.raises(LibertyError) as err:
        table_values(table)
    assert err.value.line == 5 and said in err.value.message, str(err.value)


def nested(depth: int) -> str:
    """A library whose groups nest ``depth`` deep, the library's own included, one a line."""
    return "library (x) {\n" + "g (a) {\n" * (depth - 1) + "}\n" * depth


def test_groups_nested_just_past_the_limit_name_their_line_and_just_inside_read():
    """A hand-in's Liberty nested without end is an error at the line that goes too deep, not a
    crash of the reader (Python's recursion limit)."""
    inner = parse_liberty(nested(MAX_DEPTH))
    for _ in range(MAX_DEPTH - 1):
        inner = inner.groups[0]
    assert inner.line == MAX_DEPTH and not inner.groups
    for depth in (MAX_DEPTH + 1, 100 * MAX_DEPTH):
        with pytest.raises(LibertyError) as err:
            parse_liberty(nested(depth))
        assert err.value.line == MAX_DEPTH + 1 and f"groups nested more than {MAX_DEPTH} deep" in err.value.message
