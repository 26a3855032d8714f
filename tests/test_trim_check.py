from panbrix import runs, trim_check


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_check.main() == 2


def test_workers_share_the_cores_among_four_corners():
    assert runs.workers(5, cores=8) == 2
    assert runs.workers(5, cores=32) == 5
    assert runs.workers(5, cores=2) == 1
    assert runs.workers(3, cores=16) == 3
