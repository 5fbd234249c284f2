"""The core slots that the whole-circuit benches share."""
import threading
import time

from nssar import runner


def test_a_second_simulation_waits_for_the_slot(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(runner, "SLOTS", 1)
    events = []

    def second():
        with runner.core_slot():
            events.append("second")

    with runner.core_slot():
        events.append("first")
        thread = threading.Thread(target=second)
        thread.start()
        time.sleep(0.5)
        assert events == ["first"]
    thread.join(timeout=10)
    assert events == ["first", "second"]


def test_two_slots_run_together(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(runner, "SLOTS", 2)
    with runner.core_slot():
        with runner.core_slot():
            assert sorted(path.name for path in (tmp_path / "build" / "slots").iterdir()) == ["0", "1"]


def test_retries_take_the_tighter_levels_in_order_and_stop_at_the_first_that_finishes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    levels = []

    def fake(arguments, folder, stdout, stderr, timeout):
        level = int(arguments[-1].split("_")[-1])
        levels.append(level)
        stdout.write("simulation aborted\n" if level != 1 else "done\n")
        return 0

    monkeypatch.setattr(runner, "ngspice", fake)
    finished = runner.run_with_retry(str(tmp_path), lambda level: f"deck_{level}", str(tmp_path / "run.log"),
                                     str(tmp_path / "run.err"), 0, "point")
    assert finished == 1 and levels == [0, 2, 1]
    levels.clear()
    finished = runner.run_with_retry(str(tmp_path), lambda level: f"deck_{level}", str(tmp_path / "run.log"),
                                     str(tmp_path / "run.err"), 1, "point")
    assert finished == 1 and levels == [1]


def test_a_run_that_fails_at_every_level_raises(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    def fake(arguments, folder, stdout, stderr, timeout):
        stderr.write("simulation aborted\n")
        return 1

    monkeypatch.setattr(runner, "ngspice", fake)
    try:
        runner.run_with_retry(str(tmp_path), lambda level: f"deck_{level}", str(tmp_path / "run.log"),
                              str(tmp_path / "run.err"), 0, "point")
    except runner.MeasureError as error:
        assert "every tolerance" in str(error)
    else:
        raise AssertionError("a run that failed at every level passed")
