import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import sim  # noqa: E402
from tools.core import fit, run_core  # noqa: E402
from tools.wake import wake  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="transistor-level runs of the core and the whole macro")
    parser.add_argument("what", choices=["sim", "wake"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--code", type=int)
    parser.add_argument("--folder", default="build/run")
    args = parser.parse_args()
    # ngspice runs inside the run folder, so a relative path would be taken twice
    folder = Path(args.folder).resolve() / f"{args.what}_{args.corner}"

    if args.what == "sim":
        setup = sim.from_corner(args.corner, folder, args.vdd, args.temp)
        point = run_core(setup, 80 if args.code is None else args.code)
        print(f"corner {setup.corner}, {point.vdd:g} V, {point.temp:g} C, code {point.code}")
        print(f"frequency {point.freq / 1e3:.4f} kHz ({point.error_pct:+.3f} % from 32.768 kHz)")
        print(f"duty cycle {100 * point.duty:.2f} %")
        print(f"supply current {1e9 * point.current:.2f} nA ({1e6 * point.current * point.vdd:.4f} uW)")
        print(f"cpu {sim.cpu_seconds():.1f} s, deck and log in {folder}")
        return

    if args.code is None:
        code, _ = fit(sim.from_corner(args.corner, folder / "fit", 1.2, 27.0))
    else:
        code = args.code
    setup = sim.from_corner(args.corner, folder, args.vdd, args.temp)
    figures = wake(setup, code)
    print(f"corner {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C, code {code} (fitted at 1.2 V, 27 C)")
    print(f"enable to ready {figures['ready_us']:.2f} us, first osc rise {figures['first_osc_us']:.2f} us after enable")
    print(f"first ramp on {'c1' if figures['c1_first'] else 'c2 or none (fault)'}")
    print(f"periods after ready within {figures['settle_pct']:.3f} % of steady state, {figures['clk_periods']} clean")
    print(f"clk_out frequency error {figures['clk_error_pct']:+.3f} %")
    print(f"cpu {sim.cpu_seconds():.1f} s, decks and logs in {folder}")


if __name__ == "__main__":
    main()
