import io

import pytest

from intime7.progress import Progress, duration

TABLES = {"delay": 49, "D_setup_rise": 49, "CLK_pulse_rise_D": 7}


class Terminal(io.StringIO):
    def isatty(self):
        return True


class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def test_one_line_per_finished_table():
    stream = io.StringIO()
    with Progress("DFFLQx4_ASAP7_75t_R tt", TABLES, stream=stream, clock=Clock()) as progress:
        progress.advance("D_setup_rise", points=7, runs=103)
        progress.advance("delay", points=49, runs=98)
        progress.advance("D_setup_rise", points=42, runs=600)
        progress.advance("CLK_pulse_rise_D", points=3, runs=40)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("DFFLQx4_ASAP7_75t_R tt: delay done, 1 of 3 tables, 56 of 105 points, 201 ngspice runs")
    assert lines[1].startswith("DFFLQx4_ASAP7_75t_R tt: D_setup_rise done, 2 of 3 tables, 98 of 105 points, 801 ngspice runs")


def test_estimate_from_mean_rate():
    clock = Clock()
    stream = io.StringIO()
    progress = Progress("cell", {"first": 10, "second": 30}, stream=stream, clock=clock)
    clock.now = 30.0
    progress.advance("first", points=10, runs=2104)
    assert stream.getvalue() == ("cell: first done, 1 of 2 tables, 10 of 40 points, 2,104 ngspice runs, "
                                 "30 s elapsed, about 1 min 30 s left\n")


def test_no_estimate_before_first_point():
    progress = Progress("cell", {"first": 10}, stream=io.StringIO(), clock=Clock())
    assert "left" not in progress.summary()


@pytest.mark.parametrize("seconds, text", [(42, "42 s"), (59, "59 s"), (60, "1 min 00 s"), (190, "3 min 10 s"),
                                           (3599, "59 min 59 s"), (3600, "1 h 00 min"), (3720, "1 h 02 min")])
def test_duration(seconds, text):
    assert duration(seconds) == text


@pytest.mark.parametrize("table, points, runs", [("D_hold_rise", 1, 1), ("CLK_pulse_rise_D", 8, 1),
                                                 ("delay", 1, -1), ("delay", -1, 1), ("delay", 1.0, 1)])
def test_bad_advance(table, points, runs):
    progress = Progress("cell", TABLES, stream=io.StringIO(), clock=Clock())
    with pytest.raises(ValueError):
        progress.advance(table, points=points, runs=runs)


def test_too_many_points_over_two_calls():
    progress = Progress("cell", TABLES, stream=io.StringIO(), clock=Clock())
    progress.advance("CLK_pulse_rise_D", points=5, runs=10)
    with pytest.raises(ValueError):
        progress.advance("CLK_pulse_rise_D", points=3, runs=10)


def test_bar_on_terminal():
    stream = Terminal()
    with Progress("cell", TABLES, stream=stream, clock=Clock()) as progress:
        progress.advance("delay", points=49, runs=2104)
    text = stream.getvalue()
    assert "\r" in text
    assert "49/105 points" in text
    assert "2,104 ngspice runs" in text
    assert "1 of 3 tables" in text


def test_bar_closed_on_error():
    stream = Terminal()
    with pytest.raises(RuntimeError):
        with Progress("cell", TABLES, stream=stream, clock=Clock()) as progress:
            raise RuntimeError("ngspice failed")
    assert progress.bar.disable
    assert stream.getvalue().endswith("\n")
