import argparse
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

from .. import spice, stop
from ..corners import workers as free_cores
from . import BITS, NAME, SPAN, UNITS, DesignPointError, load_design_point, settle, sizing
from .netlist import NetlistError, build_point

COMMAND = "kelbit dac"
LIMITS = spice.ROOT / "signoff" / "dac.limits.toml"
TRANSFER = spice.ROOT / "benches" / "transfer.sp"
SETTLE = spice.ROOT / "benches" / "settle.sp"
TRANSFER_POST = "python3 -m kelbit.dac.transfer post"
SETTLE_POST = "python3 -m kelbit.dac.settle post"
SUPPLIES = (1.08, 1.32)
ROWS = ("min_step_lsb", "zero_error_lsb", "full_scale_error_lsb", "dnl_lsb", "inl_lsb")
STEPS = ("31_32", "32_31", "0_63", "63_0")
RESISTORS = ("rppd",)


class DacError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DacError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DacError(f"{what} {text!r} is not a finite number")
    return value


def parse_span(text, vdd):
    low, colon, high = str(text).partition(":")
    if not colon:
        raise DacError(f"--span {text!r} is not LOW:HIGH in volts, such as 0.6:1.2")
    low, high = number(low, "--span's low end"), number(high, "--span's high end")
    if high < low:
        raise DacError(f"--span {text} is reversed; give the low end first")
    if high == low:
        raise DacError(f"--span {text} is empty")
    if low < 0 or high > vdd + 1e-9:
        raise DacError(f"--span {text} lies outside 0 to vdd ({vdd:g} V)")
    return low, high


def parse_bits(text):
    value = number(text, "--bits")
    if value != BITS:
        raise DacError(f"--bits {text}: {NAME} has {BITS} bits, the only width that the block supports")
    return BITS


def parse_res(text):
    if text not in RESISTORS:
        raise DacError(f"--res {text!r}: the string is drawn only in rppd")
    return text


def cold(corner):
    return dataclasses.replace(corner, name=f"{corner.process}_cold", temp=sizing.COLD)


def size(folder, corners, span, current_ua):
    """The design point's sizes and the operating-point figures that set them."""
    lines = {corner.name: sizing.unit_line(folder / f"unit_{corner.name}", corner, span) for corner in corners}
    length = sizing.unit_length(lines, span, current_ua)
    strings = {corner.name: sizing.string_point(folder / f"string_{corner.name}", corner, length, span) for corner in corners}

    # the gates are judged at their slow, cold corners against the string at the same corner
    slow = [cold(corner) for corner in corners if corner.process in sizing.SLOW]
    if not slow:
        raise DacError(f"the limits name none of the slow corners {', '.join(sizing.SLOW)}")
    sweeps, limits = {}, {}
    for corner in slow:
        limits[corner.name] = sizing.string_point(folder / f"string_{corner.name}", corner, length, span)
        sweeps[corner.name] = sizing.gate_resistance(folder / f"gate_{corner.name}", corner, span=span)
    width = sizing.switch_width(sweeps, {name: limit["thevenin_ohm"] for name, limit in limits.items()}, BITS)

    gates = {}
    for name in sweeps:
        code, ohm = sizing.worst_code(sizing.tree(sweeps[name][width], BITS))
        output = [tree + sizing.thevenin(limits[name]["unit_ohm"], tap) for tap, tree in enumerate(sizing.tree(sweeps[name][width], BITS))]
        output_code, output_ohm = sizing.worst_code(output)
        gates[name] = {"worst_code": code, "tree_ohm": round(ohm, 1), "thevenin_ohm": round(limits[name]["thevenin_ohm"], 1),
                       "string_ua": limits[name]["string_ua"], "output_code": output_code, "output_ohm": round(output_ohm, 1)}
    switch = {"w": width, "l": sizing.SWITCH_LENGTH}
    point = {"unit": {"w": sizing.UNIT_WIDTH, "l": length}, "switch_n": dict(switch), "switch_p": dict(switch),
             "inverter_n": dict(sizing.INVERTER_N), "inverter_p": dict(sizing.INVERTER_P)}
    sizing.check_grid(point)
    figures = {"unit_lines": {name: {"head_ohm": round(offset / 2, 2), "ohm_per_um": round(slope, 3)} for name, (offset, slope) in lines.items()},
               "strings": {name: {key: round(value, 4 if key == "string_ua" else 1) for key, value in found.items()} for name, found in strings.items()},
               "gates": gates}
    return point, figures


def estimates(folder, corners, point, span):
    """The hand estimate of the 63 to 0 step at each corner: tap 0 is VREFL itself, so six gates at its level drive the load alone."""
    found = {}
    for corner in corners:
        gate = sizing.gate_resistance(folder / f"estimate_{corner.name}", corner, widths=[point["switch_n"]["w"]], span=span)
        ohm = gate[point["switch_n"]["w"]][0]
        found[corner.name] = {"gate_ohm": round(ohm, 1), "settle_63_0_ns": round(1e9 * settle.estimate(0.0, BITS * ohm, settle.LOAD, UNITS), 2)}
    return found


def bench(deck, post, netlist, corner, folder, span):
    params = {"vrefl": span[0], "vrefh": span[1]}
    run = spice.run(deck, netlist, corner, folder, params=params)
    return run.values | spice.post(post, run, corner)


def simulate(netlist, corners, folder, span, pool):
    """Transfer figures at each corner and at the ends of the supply range, and settling times at each corner."""
    jobs = {}
    for corner in corners:
        for vdd in (corner.vdd, *SUPPLIES):
            point = dataclasses.replace(corner, vdd=vdd)
            jobs[("transfer", corner.name, vdd)] = pool.submit(bench, TRANSFER, TRANSFER_POST, netlist, point, folder / f"transfer_{corner.name}_{vdd:g}V", span)
        jobs[("settle", corner.name, corner.vdd)] = pool.submit(bench, SETTLE, SETTLE_POST, netlist, corner, folder / f"settle_{corner.name}", span)
    return {key: job.result() for key, job in jobs.items()}


def transfer_figures(found):
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise DacError(f"the transfer post printed no {', '.join(missing)}")
    codes = [found.get(f"vout_{code:02d}") for code in range(UNITS + 1)]
    if any(value is None or not math.isfinite(value) for value in codes):
        raise DacError("the transfer post did not print every code's VOUT")
    return {name: found[name] for name in ROWS}, codes


def plot(results, corners, span, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lsb = (span[1] - span[0]) / UNITS
    figure, (transfer, dnl, inl) = plt.subplots(3, 1, figsize=(7, 9), sharex=True)
    for corner in corners:
        _, codes = transfer_figures(results[("transfer", corner.name, corner.vdd)])
        line = [(codes[-1] - codes[0]) * code / UNITS + codes[0] for code in range(UNITS + 1)]
        step = (codes[-1] - codes[0]) / UNITS
        transfer.plot(range(UNITS + 1), codes, label=corner.name)
        dnl.plot(range(1, UNITS + 1), [(codes[code] - codes[code - 1]) / step - 1 for code in range(1, UNITS + 1)], label=corner.name)
        inl.plot(range(UNITS + 1), [(codes[code] - line[code]) / step for code in range(UNITS + 1)], label=corner.name)
    transfer.plot([0, UNITS], [span[0], span[1]], "k:", linewidth=0.8, label="ideal")
    transfer.set_ylabel("VOUT (V)")
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    for axis in (transfer, dnl, inl):
        axis.grid(True, alpha=0.3)
    transfer.legend(fontsize=8)
    figure.suptitle(f"{NAME} on the schematic, 1 LSB = {lsb * 1e3:.3f} mV, VDD at each corner's value")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def size_text(device):
    return f"{device['w']:g}/{device['l']:g} um"


def report(command, point, figures, results, corners, span, wall):
    lsb = (span[1] - span[0]) / UNITS
    unit = point["unit"]
    lines = [f"# {NAME} design point", "", f"Written by `{command}` in {wall:.0f} s.", ""]
    lines += ["| Device | W/L |", "|---|---|"]
    lines += [f"| {name} | {size_text(point[name])} |" for name in ("unit", "switch_n", "switch_p", "inverter_n", "inverter_p")]
    lines += ["", "## String", "",
              f"The unit is an rppd of {size_text(unit)}, the shortest on the {sizing.LENGTH_STEP} um grid whose string draws at most "
              f"{figures['current_ua']:g} uA at every corner. The figures come from operating points of the kit's model.", "",
              "| Corner | Head (ohm) | ohm/um | Unit (ohm) | Sheet only (ohm) | String (uA) | Worst Thevenin (kohm) |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        line, string = figures["unit_lines"][corner.name], figures["strings"][corner.name]
        sheet = line["ohm_per_um"] * unit["l"]
        lines.append(f"| {corner.name} | {line['head_ohm']:.1f} | {line['ohm_per_um']:.1f} | {string['unit_ohm']:.1f} | {sheet:.1f} | "
                     f"{string['string_ua']:.3f} | {string['thevenin_ohm'] / 1e3:.2f} |")
    lines += ["", "## Switches", "",
              f"Every gate is an nmos and a pmos of {size_text(point['switch_n'])}, the narrowest on a 0.05 um grid for which the six gates in series "
              f"stay at or below the string's worst Thevenin resistance at every code, at the slow corners at {sizing.COLD:g} C.", "",
              "The output resistance is the tree's and the string's Thevenin resistance at the tap added, at its worst code.", "",
              "| Corner | Worst code | Tree (kohm) | String's worst Thevenin (kohm) | Output, worst code | Output (kohm) |", "|---|---|---|---|---|---|"]
    for name, gate in figures["gates"].items():
        lines.append(f"| {name} | {gate['worst_code']} | {gate['tree_ohm'] / 1e3:.2f} | {gate['thevenin_ohm'] / 1e3:.2f} | "
                     f"{gate['output_code']} | {gate['output_ohm'] / 1e3:.2f} |")
    lines += ["", "## Transfer on the schematic", "", f"1 LSB is {lsb * 1e3:.3f} mV. DNL and INL are taken against the endpoint line.", "",
              "| Corner | VDD (V) | min step (LSB) | zero error (LSB) | full-scale error (LSB) | DNL (LSB) | INL (LSB) |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for vdd in (corner.vdd, *SUPPLIES):
            found, _ = transfer_figures(results[("transfer", corner.name, vdd)])
            lines.append(f"| {corner.name} | {vdd:g} | " + " | ".join(f"{found[name]:.4f}" for name in ROWS) + " |")
    lines += ["", "The plot `dac.png` beside this report shows the transfer, DNL and INL against code at each corner.", "",
              "## Settling into 1 pF", "", "| Corner | " + " | ".join(step.replace("_", " to ") + " (ns)" for step in STEPS) + " |",
              "|---|" + "---|" * len(STEPS)]
    for corner in corners:
        found = results[("settle", corner.name, corner.vdd)]
        lines.append(f"| {corner.name} | " + " | ".join(f"{found[f'settle_{step}_ns']:.1f}" if f"settle_{step}_ns" in found else "missing" for step in STEPS) + " |")
    lines += ["", "The 63 to 0 step is one time constant, that of the six gates on at 0.6 V (tap 0 is VREFL itself) into the load, "
              "to half an LSB of a 63 LSB step, (6 R_gate) C ln(126). The 31 to 32 step is set by charge shared with the tree's inner nodes and is only recorded.", "",
              "| Corner | One gate at 0.6 V (ohm) | 63 to 0 estimate (ns) | 63 to 0 simulated (ns) | Simulated / estimate |", "|---|---|---|---|---|"]
    for corner in corners:
        estimate, simulated = figures["estimates"][corner.name], results[("settle", corner.name, corner.vdd)].get("settle_63_0_ns")
        ratio = f"{simulated / estimate['settle_63_0_ns']:.2f}" if simulated else "missing"
        lines.append(f"| {corner.name} | {estimate['gate_ohm']:.0f} | {estimate['settle_63_0_ns']:.1f} | {simulated if simulated else 'missing'} | {ratio} |")
    return "\n".join(lines) + "\n"


@stop.command(COMMAND)
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="size the resistor-string DAC and run its transfer and settling on the schematic")
    parser.add_argument("--bits", default=str(BITS))
    parser.add_argument("--span", default=f"{SPAN[0]:g}:{SPAN[1]:g}", help="VREFL:VREFH in volts")
    parser.add_argument("--res", default="rppd")
    parser.add_argument("--current", default=str(sizing.CURRENT_UA), help="the string's largest current in uA over the corners")
    parser.add_argument("--folder", default="build/dac", help="run folders")
    parser.add_argument("-o", "--output", default="build/dac.json")
    parser.add_argument("--report", default="build/reports/dac.md")
    parser.add_argument("--workers", type=int, default=free_cores())
    arguments = parser.parse_args(argv)

    command = "kelbit dac " + " ".join(argv if argv is not None else sys.argv[1:])
    output, report_path = Path(arguments.output), Path(arguments.report)
    plot_path = report_path.with_suffix(".png")
    started = time.monotonic()
    partial = None
    try:
        corners = spice.corners(LIMITS)
        vdd = next((corner.vdd for corner in corners if corner.name == "tt"), corners[0].vdd)
        bits = parse_bits(arguments.bits)
        span = parse_span(arguments.span, vdd)
        res = parse_res(arguments.res)
        current = number(arguments.current, "--current")
        if not current > 0:
            raise DacError(f"--current must be positive, got {arguments.current}")
        if arguments.workers < 1:
            raise DacError(f"--workers must be at least 1, got {arguments.workers}")
        for path in (output, report_path, plot_path):
            spice.writable(path, folder=False)

        partial = spice.start(arguments.folder, COMMAND)
        sizes, figures = size(partial, corners, span, current)
        figures["current_ua"] = current
        figures["estimates"] = estimates(partial, corners, sizes, span)
        point = {"block": NAME, "made_by": command, "bits": bits, "span": list(span), "res": res} | sizes
        netlist = build_point(point, partial / "candidate")
        with stop.pool(arguments.workers) as pool:
            results = simulate(netlist, corners, partial, span, pool)
        wall = time.monotonic() - started

        transfer = {f"{corner} {vdd:g} V": transfer_figures(found)[0] for (kind, corner, vdd), found in results.items() if kind == "transfer"}
        settle = {corner: {key: value for key, value in found.items() if key.startswith("settle_")} for (kind, corner, _), found in results.items() if kind == "settle"}
        point |= {"figures": figures | {"transfer": transfer, "settle": settle}, "wall_s": round(wall, 1)}
        (partial / output.name).write_text(json.dumps(point, indent=2) + "\n")
        load_design_point(partial / output.name)
        (partial / report_path.name).write_text(report(command, point, figures, results, corners, span, wall))
        plot(results, corners, span, partial / plot_path.name)

        folder = spice.publish(partial, arguments.folder)
        partial = None
        from ..size import install
        install({output: (folder / output.name).read_bytes(), report_path: (folder / report_path.name).read_bytes(),
                 plot_path: (folder / plot_path.name).read_bytes()}, error=DacError)
    except (DacError, sizing.SizingError, spice.SpiceError, NetlistError, DesignPointError, OSError) as error:
        kept = f"; {output} and {report_path} keep the last good results, and this run stays in {partial}" if partial else ""
        print(f"{COMMAND}: {error}{kept}", file=sys.stderr)
        return 1

    print(f"unit {size_text(point['unit'])}, switches {size_text(point['switch_n'])}; wrote {output} and {report_path} in {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
