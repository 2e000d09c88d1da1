# ==============================================================================
# kaitune/__main__.py        Command line of the flow
# ==============================================================================

import argparse
import sys
from pathlib import Path

from kaitune import bench, calibrate, cells, cp, lpf, size, tune

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "runs"


def build(arguments):
    for cell in arguments.cells or cells.CELLS:
        print(f"wrote {cells.write(cell).relative_to(ROOT)}")
    return 0


def tune_bench(corner, netlist, folder):
    deck = (ROOT / "benches" / "tune.sp").read_text()
    expect = [f"{kind}{code}{level}" for kind in ("band", "drift")
              for code in range(tune.BANDS) for level in tune.LEVELS]
    values = bench.run(deck, corner, folder, netlists=[netlist], expect=expect)
    return values, tune.figures(values)


def show_tune(corner, values, figures):
    print(f"tune at {corner}")
    print(f"  {'band':>4}  {'f(0.3 V) GHz':>12}  {'f(0.9 V) GHz':>12}  {'KVCO GHz/V':>10}  {'Idd mA':>7}")
    for code in range(tune.BANDS):
        low, high = values[f"band{code}_lo"], values[f"band{code}_hi"]
        kvco = (high - low) / (tune.VCTRL_HIGH - tune.VCTRL_LOW)
        supply = values.get(f"idd{code}_hi", float("nan"))
        print(f"  {code:>4}  {low:>12.4f}  {high:>12.4f}  {kvco:>10.3f}  {supply:>7.3f}")
    for name, value in figures.items():
        print(f"  tune.{name} = {value:.4g}")


def vco_point(corner, netlist, folder, code, vctrl):
    deck = (ROOT / "benches" / "vco_point.sp").read_text()
    params = {"vc": f"{vctrl:.4f}", **{f"b{bit}": (code >> bit) & 1 for bit in range(3)}}
    return bench.run(deck, corner, folder, netlists=[netlist], params=params, expect=["freq_ghz", "idd_ma"])


def run(arguments):
    netlist = Path(arguments.netlist)
    values, figures = tune_bench(arguments.corner, netlist, BUILD / f"tune_{arguments.corner}")
    show_tune(arguments.corner, values, figures)

    code, vctrl = tune.operating_point(values)
    point = vco_point(arguments.corner, netlist, BUILD / f"vco_point_{arguments.corner}", code, vctrl)
    print(f"  1.2 GHz in band {code} at vctrl {vctrl:.3f} V (interpolated): "
          f"{point['freq_ghz']:.4f} GHz, {point['idd_ma']:.3f} mA")

    folder = BUILD / f"cp_{arguments.corner}"
    values = bench.run((ROOT / "benches" / "cp.sp").read_text(), arguments.corner, folder,
                       netlists=[ROOT / "netlist" / "cp.spice"], expect=["idle_supply_ua"])
    print(f"cp at {arguments.corner}")
    for name, value in {**cp.figures(folder), **values}.items():
        print(f"  cp.{name} = {value:.4g}")

    print(f"lpf at {arguments.corner}")
    filter_netlist = ROOT / "netlist" / "lpf.spice"
    for deck, expect in (("lpf", ["leak_na"]), ("lpf_pre", ["precharge_ns", "release_mv"]),
                         ("lpf_down", ["precharge_ns"])):
        folder = BUILD / f"{deck}_{arguments.corner}"
        values = bench.run((ROOT / "benches" / f"{deck}.sp").read_text(), arguments.corner, folder,
                           netlists=[filter_netlist], expect=expect)
        if deck == "lpf":
            values.update(lpf.figures(folder))
        for name in expect + (["r_kohm", "c1_pf", "c2_pf"] if deck == "lpf" else []):
            print(f"  {deck}.{name} = {values[name]:.4g}")
    return 0


def search(arguments):
    from kaitune import search as study

    return study.main(arguments.arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kaitune")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the netlists of the cells")
    command.add_argument("cells", nargs="*")
    command.set_defaults(action=build)
    command = commands.add_parser("size", help="size the loop and filter of the default target")
    command.set_defaults(action=lambda arguments: size.main())
    command = commands.add_parser("calibrate", help="band code and vctrl for 1.2 GHz per corner")
    command.add_argument("corners", nargs="*")
    command.add_argument("--netlist", help="extracted VCO netlist; the schematic by default")
    command.add_argument("--write", action="store_true", help="write kaitune/records/calibration.toml")
    command.set_defaults(action=lambda arguments: calibrate.main(
        arguments.corners + (["--netlist", arguments.netlist] if arguments.netlist else [])
        + (["--write"] if arguments.write else [])))
    command = commands.add_parser("run", help="short benches of the default design")
    command.add_argument("--corner", default="tt")
    command.add_argument("--netlist", default=str(ROOT / "netlist" / "vco.spice"),
                         help="VCO netlist, for example build/extracted/vco.spice")
    command.set_defaults(action=run)
    command = commands.add_parser("search", help="worst-case search with ngspice in the loop", add_help=False,
                                  prefix_chars="+")
    command.add_argument("arguments", nargs=argparse.REMAINDER)
    command.set_defaults(action=search)
    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except (bench.BenchError, ValueError, KeyError) as error:
        print(f"kaitune: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
