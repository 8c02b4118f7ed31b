import pytest

from intime7 import pending
from intime7.cli import main


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read(tmp_path):
    rows = pending.read(write(tmp_path, "# open items\n\nunbuilt:views:sdf   SDF is not written yet\n"))
    assert [(row.key, row.reason) for row in rows] == [("unbuilt:views:sdf", "SDF is not written yet")]


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no pending list"):
        pending.read(tmp_path / "absent")


def test_wildcard_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="wildcard"):
        pending.read(write(tmp_path, "fresh:*   a cell that is not built\n"))


def test_short_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="three words"):
        pending.read(write(tmp_path, "unbuilt:views:sdf   not built\n"))


def test_three_word_reason_passes(tmp_path):
    assert len(pending.read(write(tmp_path, "unbuilt:views:sdf   not built yet\n"))) == 1


@pytest.mark.parametrize("key", ["miss:unseen_points:D_setup_rise", "fresh:arcs:DFFHQNx1_ASAP7_75t_R", "miss:timed_paths",
                                 "miss:report_dcalc:CLK", "fresh:reference:tt"])
def test_accuracy_rows_are_refused(tmp_path, key, capsys):
    path = write(tmp_path, f"unbuilt:views:sdf   SDF is not written yet\n{key}   3.1 ps over the bound\n")
    assert [row.key for row in pending.accuracy_rows(pending.read(path))] == [key]
    assert main(["pending", "--file", str(path)]) == 1
    assert "may not stand on the list" in capsys.readouterr().err


def test_unbuilt_and_present_rows_pass(tmp_path, capsys):
    path = write(tmp_path, "unbuilt:check:timed_paths   no path is replayed yet\n"
                           "fresh:liberty:ff/present   the ff corner is not characterised yet\n")
    assert main(["pending", "--file", str(path)]) == 0
    assert "2 open" in capsys.readouterr().out
