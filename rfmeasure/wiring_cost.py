# NF cost of each net's wiring on the rc view

import re
import subprocess
from pathlib import Path

from rfmeasure import MeasureError, parser, run
from rfmeasure import netlist as spice

CONFIG = "crossings/wiring_cost.toml"
NEAR_ZERO_OHM = 1e-4
FIGURE_LINE = re.compile(r"^nf (\S+) band=([01])(?:\.0)?: (.*)$")


def wiring_nets(netlist, cell="lna_core"):
    # Count the resistors of the cell whose two ends are pieces of one net
    counts = {}
    for element in _resistors(netlist, cell):
        net = _own_net(element)
        if net:
            counts[net] = counts.get(net, 0) + 1
    return counts


def short_net(netlist, net, cell="lna_core"):
    # Set every resistor that joins two pieces of the net to near zero and keep the rest
    lines = list(netlist.lines)
    changed = 0
    for element in _resistors(netlist, cell):
        own = _own_net(element)
        if own and (net == "*" or own == net):
            words = lines[element.line - 1].split()
            if len(words) < 4 or words[0].lower() != element.name:
                raise MeasureError(f"{netlist.path}: line {element.line} does not hold "
                                   f"{element.name} with its nodes and value")
            words[3] = f"{NEAR_ZERO_OHM:g}"
            lines[element.line - 1] = " ".join(words)
            changed += 1
    if not changed:
        raise MeasureError(f"no wiring resistor of net {net} in {cell}")
    return "\n".join(lines) + "\n", changed


def _resistors(netlist, cell):
    if cell not in netlist.subcircuits:
        raise MeasureError(f"no subcircuit {cell} in {netlist.path}")
    for element in netlist.subcircuits[cell].elements:
        if element.name.startswith("r"):
            if not element.model:
                raise MeasureError(f"{netlist.path}: line {element.line}: resistor "
                                   f"{element.name} has no value")
            yield element


def _own_net(element):
    first, second = (spice.base_net(node) for node in element.nodes)
    return first if first == second and first != "0" else None


def read_figures(output, source):
    # Take nf_second_db of every corner and band setting from the lines signoff sim prints
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        corner, band, values = match.groups()
        pairs = dict(item.split("=", 1) for item in values.split(", ") if "=" in item)
        if "nf_second_db" not in pairs:
            raise MeasureError(f"{source}: no nf_second_db in {line.strip()!r}")
        try:
            figures[(corner, int(band))] = float(pairs["nf_second_db"])
        except ValueError:
            raise MeasureError(f"{source}: unreadable nf_second_db in {line.strip()!r}") from None
    if not figures:
        raise MeasureError(f"{source}: no nf figures in the output")
    return figures


def simulate(view, corners, out, jobs):
    command = ["signoff", "sim", CONFIG, "nf", "-D", f"view={view}", "--corner", corners,
               "--at", "band=0,1", "--samples", "0", "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}:\n"
                           f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return read_figures(result.stdout, " ".join(command))


def measure():
    options = parser("NF cost of each net's wiring resistance on the rc view")
    options.add_argument("--view", default="build/views/lna_core_rc.spice")
    options.add_argument("--corners", default="ff_hot_low,ss_hot")
    options.add_argument("--nets", default="",
                         help="nets with commas between them (default: every net with wiring)")
    options.add_argument("--least", type=int, default=1,
                         help="leave out nets with fewer wiring resistors than this")
    options.add_argument("--jobs", type=int, default=2)
    args = options.parse_args()
    view = Path(args.view)
    if not view.is_file():
        raise MeasureError(f"{view} is missing; run make extract first")
    out = Path(args.dir or "build/wiring-cost")
    netlist = spice.parse(view)
    counts = wiring_nets(netlist)
    nets = args.nets.split(",") if args.nets else sorted(
        (net for net, count in counts.items() if count >= args.least),
        key=lambda net: -counts[net])

    # Run the view as extracted, then with all wiring and one net at a time near zero
    print(f"wiring-cost: {view}, {len(nets)} nets, corners {args.corners}", flush=True)
    rows = {"as extracted": simulate(view, args.corners, out / "runs" / "extracted", args.jobs)}
    for net in ["*"] + nets:
        name = "all" if net == "*" else net
        shorted, changed = short_net(netlist, net)
        copy = out / "views" / f"{name}.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(shorted)
        rows[name] = simulate(copy, args.corners, out / "runs" / name, args.jobs)
        print(f"wiring-cost: {name}, {changed} resistors near zero", flush=True)

    # Print each net's NF change against the view as extracted
    base = rows["as extracted"]
    keys = sorted(base)
    heading = " | ".join(f"{corner} band={band}" for corner, band in keys)
    table = [f"| net | {heading} |", "|---" * (len(keys) + 1) + "|"]
    for name, figures in rows.items():
        cells = []
        for key in keys:
            if key not in figures:
                raise MeasureError(f"{name}: no figure at {key[0]} band={key[1]}")
            value = figures[key] if name == "as extracted" else figures[key] - base[key]
            cells.append(f"{value:.2f}" if name == "as extracted" else f"{value:+.2f}")
        table.append(f"| {name} | " + " | ".join(cells) + " |")
    (out / "table.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    run(measure)
