# ==============================================================================
# test_cpu_record.py   CPU record of the ngspice runs
# ==============================================================================

import pytest

from minocta import spice


def write(tmp_path, lines):
    record = tmp_path / "cpu_runs.txt"
    record.write_text("".join(line + "\n" for line in lines))
    return record


def test_serial_runs_add_up(tmp_path):
    record = write(tmp_path, ["0 10 60 a.cir", "10 20 120 b.cir", "20 30 180 c.cir"])
    total, chain = spice.cpu_figures(record)
    assert total == pytest.approx(6.0)
    assert chain == pytest.approx(6.0)


def test_parallel_runs_give_the_longer_worker():
    # two workers side by side: 60 + 60 s against one run of 240 s
    runs = [(0, 10, 60), (10, 20, 60), (0, 20, 240)]
    assert spice.longest_chain(runs) == pytest.approx(240)
    assert spice.longest_chain(list(reversed(runs))) == pytest.approx(240)
    runs = [(0, 10, 150), (10, 20, 150), (0, 20, 240)]
    assert spice.longest_chain(runs) == pytest.approx(300)
    assert spice.longest_chain(list(reversed(runs))) == pytest.approx(300)


def test_chain_hops_between_workers_only_in_time_order():
    # b starts before a ends, so the two never form one chain
    runs = [(0, 10, 100), (5, 15, 100), (15, 25, 30)]
    assert spice.longest_chain(runs) == pytest.approx(130)


def test_missing_empty_or_garbled_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.cpu_figures(tmp_path / "none.txt")
    with pytest.raises(spice.SimulationError):
        spice.cpu_figures(write(tmp_path, []))
    with pytest.raises(spice.SimulationError):
        spice.cpu_figures(write(tmp_path, ["0 10 sixty a.cir"]))
    with pytest.raises(spice.SimulationError):
        spice.cpu_figures(write(tmp_path, ["10 0 60 a.cir"]))
    with pytest.raises(spice.SimulationError):
        spice.cpu_figures(write(tmp_path, ["0 10 60"]))


def test_timed_run_records_the_child(tmp_path, monkeypatch):
    record = tmp_path / "cpu_runs.txt"
    record.write_text("")
    monkeypatch.setenv(spice.CPU_RECORD, str(record))
    with open(tmp_path / "out.log", "w") as handle:
        code = spice.timed_run(["python3", "-c", "sum(range(3000000))"], tmp_path, handle, 60,
                               tmp_path / "busy.cir")
    assert code == 0
    runs = spice.read_cpu_record(record)
    assert len(runs) == 1 and runs[0][2] > 0.01


def test_timed_run_stops_at_its_limit(tmp_path):
    with open(tmp_path / "out.log", "w") as handle:
        with pytest.raises(spice.SimulationError):
            spice.timed_run(["sleep", "5"], tmp_path, handle, 0.5, tmp_path / "slow.cir")
