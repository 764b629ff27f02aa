"""Plot the electrode current and voltage of a pulse run and print its charges."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hv_stress  # noqa: E402
import trim  # noqa: E402


def main(folder, image):
    folder = Path(folder)
    log = (folder / "run.log").read_text()
    for name in ("q_cath_nc", "q_anod_nc", "net_pct", "q_err_pct", "supply_ua"):
        print(f"{name} = {trim.read_figure(log, name):.4f}")

    waves = hv_stress.read_raw(folder / hv_stress.RAW_NAME)
    time = waves["time"]
    current = waves.get("i(vel)", waves.get("vel#branch"))
    if current is None:
        raise hv_stress.StressError("no electrode current in the waveforms")
    start = trim.read_figure(log, "t_arm_us") * 1e-6
    window = (time >= start - 5e-6) & (time <= start + 160e-6)
    shown = (time[window] - start) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(shown, current[window] * 1e6)
    upper.set_ylabel("electrode current (uA)")
    upper.grid(True)
    lower.plot(shown, waves["stim"][window], label="stim")
    lower.plot(shown, waves["ret"][window], label="ret")
    lower.set_ylabel("electrode voltage (V)")
    lower.set_xlabel("time from start of ARM (us)")
    lower.grid(True)
    lower.legend()
    figure.suptitle("Full-scale pulse, 10 kOhm + 10 nF, tt, extracted core (bench pulse)")
    figure.tight_layout()
    figure.savefig(image, dpi=80)
    print(f"wrote {image}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: pulse_report.py RUN_FOLDER IMAGE", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except (hv_stress.StressError, trim.MeasurementError, OSError, KeyError) as error:
        print(f"pulse_report: {error}", file=sys.stderr)
        sys.exit(1)
