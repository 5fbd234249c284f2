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
