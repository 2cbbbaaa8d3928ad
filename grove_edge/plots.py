"""Figures of the loop bench."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_plot(time_us, fine_code, corrections_ps, lock, path):
    """Fine code and correction against time, with LOCK shaded (lock: 0/1 per point, or its rise in us)."""
    time_us = np.asarray(time_us, dtype=float)
    figure, (fine, correction) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)

    fine.step(time_us, fine_code, where="post", color="tab:blue")
    fine.set_ylabel("fine code")
    correction.plot(time_us, corrections_ps, ".", markersize=3, color="tab:red")
    correction.axhline(0, color="grey", linewidth=0.5)
    correction.set_ylabel("correction (ps)")
    correction.set_xlabel("time (us)")

    # LOCK
    for axes in (fine, correction):
        if np.ndim(lock) == 0:
            if np.isfinite(lock):
                axes.axvline(lock, color="tab:green", linestyle="--", label="LOCK")
        else:
            axes.fill_between(time_us, 0, 1, where=np.asarray(lock) > 0.5, step="post",
                              transform=axes.get_xaxis_transform(), color="tab:green", alpha=0.15,
                              label="LOCK")
    if fine.get_legend_handles_labels()[0]:
        fine.legend(loc="upper right", fontsize="small")

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
