import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import sim  # noqa: E402
from tools.core import fit_code, predict  # noqa: E402
from tools.waveform import worst_change_pct  # noqa: E402

SUPPLIES = (1.08, 1.32)
TEMPERATURES = (0.0, 70.0)


def main():
    setup = sim.from_signoff()
    # the supply and temperature runs go beside the check, at the fitted code
    points = [dict(vdd=vdd) for vdd in SUPPLIES] + [dict(temp=temp) for temp in TEMPERATURES]
    chosen, fitted, runs = fit_code(setup, beside=points)
    supply, thermal = runs[0:2], runs[2:4]

    # ends of the range from the two fit runs, not from runs of their own
    ends = [1.0 / predict(fitted[:2], code) for code in (0, 127)]

    for point in supply + thermal:
        print(f"# code {point.code}, {point.vdd:g} V, {point.temp:g} C: {point.freq / 1e3:.4f} kHz, duty {100 * point.duty:.2f} %")
    print(f"code = {chosen.code}")
    print(f"freq_khz = {chosen.freq / 1e3:.5f}")
    print(f"freq_error_pct = {chosen.error_pct:.4f}")
    print(f"supply_pct = {abs(worst_change_pct(chosen.freq, [point.freq for point in supply])):.4f}")
    print(f"drift_pct = {abs(worst_change_pct(chosen.freq, [point.freq for point in thermal])):.4f}")
    print(f"power_uw = {1e6 * chosen.current * chosen.vdd:.4f}")
    print(f"current_na = {1e9 * chosen.current:.3f}")
    print(f"duty_pct = {100 * chosen.duty:.3f}")
    print(f"freq_code0_khz = {ends[0] / 1e3:.4f}")
    print(f"freq_code127_khz = {ends[1] / 1e3:.4f}")
    print(f"retries = {setup.retries}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
