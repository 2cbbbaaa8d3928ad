import numpy as np
import pytest

from grove_edge.plots import lock_plot


@pytest.mark.parametrize("lock", ["wave", 9.0, float("nan")])
def test_lock_plot_writes_small_png(tmp_path, lock):
    time_us = np.arange(0, 15, 0.01)
    fine = np.clip(64 + np.round(20 * np.exp(-time_us / 3)), 0, 127)
    corrections = 40 * np.exp(-time_us / 2) * np.cos(time_us * 7)
    if lock == "wave":
        lock = (time_us > 9).astype(int)
    path = tmp_path / "lock.png"
    lock_plot(time_us, fine, corrections, lock, path)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 200_000
