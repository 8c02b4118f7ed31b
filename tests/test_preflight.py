from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool

import pytest

from intime7 import cli, jobs, kit
from intime7.cli import main, preflight
from intime7.kit import KitError

COMMANDS = [
    ["characterise", "--cell", "DFFHQNx1", "--corner", "tt"],
    ["library"],
    ["check-pushout"],
    ["unseen", "--cell", "DFFHQNx1", "--corner", "tt", "--liberty", "liberty/tt/DFFHQNx1_ASAP7_75t_R.lib"],
    ["step-study"],
    ["bench"],
]


def problem(corners, area=False):
    with pytest.raises(KitError) as error:
        preflight(corners, area)
    return str(error.value)


def test_kit_as_set_up_passes():
    preflight(cli.CORNERS, area=True)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert problem(["tt"]) == "PDK_ROOT is not set; it must point at the folder that holds asap7/"


def test_flow_home_unset(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert problem(["tt"], area=True).startswith("FLOW_HOME is not set; it must point at the OpenROAD flow folder")


def test_empty_pdk_root_names_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert f"kit netlist {tmp_path / kit.NETLIST} is missing" in problem(["tt"])


def test_missing_model_card(monkeypatch, tmp_path):
    for relative in (kit.NETLIST, kit.OSDI, kit.MODELS.format(process="TT")):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / relative).symlink_to(kit.pdk_root() / relative)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert problem(["ff"]) == f"model card {tmp_path / kit.MODELS.format(process='FF')} is missing"


def test_ngspice_not_on_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert problem(["tt"]) == "ngspice is not on PATH; intime7 needs it"


@pytest.mark.parametrize("command", COMMANDS, ids=lambda command: command[0])
def test_command_stops_before_workers(monkeypatch, capsys, command):
    started = []
    monkeypatch.setattr(ProcessPoolExecutor, "__init__", lambda *arguments, **options: started.append(arguments))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(command) == 1
    error = capsys.readouterr().err
    assert error.splitlines() == ["intime7: PDK_ROOT is not set; it must point at the folder that holds asap7/"]
    assert not started


def test_stored_checks_need_no_simulator(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    (tmp_path / "pending").write_text("unbuilt:views:sdf   SDF is not written yet\n")
    assert main(["pending", "--file", str(tmp_path / "pending")]) == 0
    assert main(["unseen", "--report", str(tmp_path / "report.csv"), "--library", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "ngspice" not in printed.out + printed.err and "PDK_ROOT" not in printed.out + printed.err


def test_worker_start_failure_reaches_parent(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with jobs.pool(tmp_path, "tt", "DFFHQNx1", workers=1) as pool:
        with pytest.raises(jobs.WorkerError, match="DFFHQNx1 at tt could not start: KitError: PDK_ROOT is not set"):
            pool.submit(jobs.worker).result()


def test_broken_pool_is_one_line(monkeypatch, capsys):
    def broken(options, arguments):
        raise BrokenProcessPool("A child process terminated abruptly, the process pool is not usable anymore")

    monkeypatch.setattr(cli, "check_pushout", broken)
    assert main(["check-pushout"]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.startswith("intime7: a worker process of the pool stopped abruptly")
