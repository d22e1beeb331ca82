"""Run folder start-up file"""
import os
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import simlib  # noqa: E402


def test_start_file_loads_the_device_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    simlib.spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert "osdi /kit/asap7/models/osdi/bsimcmg.osdi" in text
    assert "set num_threads=1" in text


def test_start_file_is_never_seen_half_written(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    simlib.spiceinit(tmp_path)
    expected = (tmp_path / ".spiceinit").read_text()
    seen, stop = set(), threading.Event()

    def read():
        while not stop.is_set():
            seen.add((tmp_path / ".spiceinit").read_text())

    reader = threading.Thread(target=read)
    reader.start()
    writers = [threading.Thread(target=simlib.spiceinit, args=(tmp_path,)) for _ in range(8)]
    for writer in writers:
        writer.start()
    for writer in writers:
        writer.join()
    stop.set()
    reader.join()
    assert seen == {expected}
    assert os.listdir(tmp_path) == [".spiceinit"]
