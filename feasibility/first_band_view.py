# Sign-off view with a varactor in C1's place

import argparse
import re
import sys
from pathlib import Path

# Candidates for C1's place, from the varactor cells' record
CANDIDATES = {
    "a1": {"fingers": 14, "length": 1.0, "blocks": 1, "beside": 27.0},
    "a3": {"fingers": 25, "length": 0.5, "blocks": 2, "beside": 24.5},
    "t24": {"fingers": 24, "length": 0.5, "blocks": 1, "beside": 26.2},
}
FINGER_WIDTH_UM = 16.0
BLOCK_UM = 75.0
BLOCK_TYPICAL_PF = 8.4
CELL_FINGERS = 6
RPPD_OHM_PER_SQUARE = 260.0
C1_GEOMETRY = ("l=34.5u", "w=34.5u")
C2_FINGERS_DRAWN = 18


class ViewError(Exception):
    pass


def tokens(line):
    return line.split()


def is_device(line, model):
    parts = tokens(line)
    return len(parts) > 5 and parts[0].upper().startswith("X") and model in parts


def net(token):
    # Pieces of a net in the rc view are NET__piece
    return token.split("__", 1)[0]


def core_body(lines, source):
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt lna_core ")]
    if len(starts) != 1:
        raise ViewError(f"{source}: expected one .subckt lna_core, found {len(starts)}")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return start, index
    raise ViewError(f"{source}: .subckt lna_core has no .ends")


def find_c1(lines, start, end, source):
    found = []
    for index in range(start + 1, end):
        parts = tokens(lines[index])
        if (is_device(lines[index], "cap_cmim") and all(key in parts for key in C1_GEOMETRY)
                and net(parts[1]) == "p2" and net(parts[2]) == "p1"):
            found.append(index)
    if len(found) != 1:
        raise ViewError(f"{source}: expected one C1 (cap_cmim 34.5 by 34.5 um, p2 to p1), "
                        f"found {len(found)}")
    parts = tokens(lines[found[0]])
    return found[0], parts[2], parts[1]


def find_bypass(lines, start, end, source):
    for index in range(start + 1, end):
        parts = tokens(lines[index])
        if is_device(lines[index], "cap_cmim") and net(parts[1]) == "vss" and net(parts[2]) == "vctl":
            return parts[1], parts[2]
    raise ViewError(f"{source}: no C_byp (cap_cmim from vss to vctl) in lna_core")


def find_c2(lines, start, end, source):
    found = []
    for index in range(start + 1, end):
        parts = tokens(lines[index])
        if (is_device(lines[index], "sg13_lv_pmos") and "rfmode=1" in parts
                and net(parts[2]) == "sec" and net(parts[1]) == "vctl"):
            found.append(index)
    if len(found) != C2_FINGERS_DRAWN:
        raise ViewError(f"{source}: expected {C2_FINGERS_DRAWN} varactor fingers on sec, "
                        f"found {len(found)}")
    return found


def resize_finger(line, length_um):
    if not re.search(r"\bl=0\.28u\b", line):
        raise ViewError(f"varactor finger without l=0.28u: {line.strip()}")
    return re.sub(r"\bl=0\.28u\b", f"l={length_um:g}u", line)


def cut_control(lines, start, end):
    # Detach lna_control's switches from vctl, so that the bench drives C2's taps
    count = 0
    for index in range(start + 1, end):
        parts = tokens(lines[index])
        if not parts or not parts[0].upper().startswith("X"):
            continue
        if not any(part.startswith("xcontrol_tap") for part in parts):
            continue
        if not any(net(part) == "vctl" for part in parts[1:5]):
            continue
        parts[1:5] = ["vctl_cut" if net(part) == "vctl" else part for part in parts[1:5]]
        lines[index] = " ".join(parts) + "\n"
        count += 1
    if count == 0:
        raise ViewError("no lna_control switch on vctl was found to detach")
    return count


def squares(ohms):
    return ohms / RPPD_OHM_PER_SQUARE


def candidate_lines(args, p1, p2, vss):
    candidate = dict(CANDIDATES[args.candidate])
    if args.first_fingers:
        candidate["fingers"] = args.first_fingers
    if args.beside is not None:
        candidate["beside"] = args.beside
    fingers, length = candidate["fingers"], candidate["length"]
    lines = [f"* First band's varactor in C1's place, candidate {args.candidate}\n"]

    # Varactor array behind its MIM blocks
    # With the well on p1 the array's junction hangs on the 50 ohm node, and its gate on the biased node
    for finger in range(1, fingers + 1):
        if args.well_on == "p1":
            terminals = f"{p1} first_ctl {p1} {p1}"
        else:
            terminals = f"first_ctl {p1} first_ctl first_ctl"
        lines.append(f"XFIRST_VAR{finger:02d} {terminals} sg13_lv_pmos "
                     f"w={FINGER_WIDTH_UM:g}u l={length:g}u ng=1 pre_layout=1 rfmode={args.first_rfmode}\n")
    for block in range(1, candidate["blocks"] + 1):
        if args.block_ideal:
            lines.append(f"CFIRST_BLOCK{block} first_ctl {p2} {BLOCK_TYPICAL_PF:g}p\n")
        else:
            lines.append(f"XFIRST_BLOCK{block} first_ctl {p2} cap_cmim w={BLOCK_UM:g}u l={BLOCK_UM:g}u\n")
    if candidate["beside"] > 0:
        side = candidate["beside"]
        lines.append(f"XFIRST_BESIDE {p2} {p1} cap_cmim w={side:g}u l={side:g}u\n")

    # Bias resistor from the bench's tap
    lines.append(f"XFIRST_BIAS first_tap first_ctl {vss} rppd w=1u l={squares(args.bias_ohm):.3g}u b=0\n")

    return lines


def well_subcircuit(args):
    # Well junction, one ddnwpsub per drawn cell
    # Neither the PSP model nor the extraction holds the n-well's junction to the substrate,
    # so it is a subcircuit beside lna_core, joined to first_ctl by the testbench's homing_first.
    lines = ["\n* Well junction of the first band's varactor, beside lna_core\n",
             ".subckt first_band_well ctl p1 vss\n"]
    well = "p1" if args.well_on == "p1" else "ctl"
    if args.candidate != "none" and args.junction:
        candidate = dict(CANDIDATES[args.candidate])
        fingers = args.first_fingers or candidate["fingers"]
        length = candidate["length"]
        full = fingers // CELL_FINGERS
        rest = fingers - CELL_FINGERS * full
        height = FINGER_WIDTH_UM + 2.1
        if full:
            width = 1.94 + CELL_FINGERS * (length + 0.38)
            lines.append(f"XWELL {well} vss ddnwpsub w={height:g}u l={width:.4g}u mf={full}\n")
        if rest:
            width = 1.94 + rest * (length + 0.38)
            lines.append(f"XWELLREST {well} vss ddnwpsub w={height:g}u l={width:.4g}u\n")
    lines.append(".ends first_band_well\n")
    return lines


def return_lines(args, p1, p2, vss):
    if args.return_ohm <= 0:
        return []
    length = squares(args.return_ohm)
    lines = ["* DC returns of the primary\n",
             f"XRETURN_P1 {p1} {vss} {vss} rppd w=1u l={length:.3g}u b=0\n"]
    if args.return_at == "both":
        lines.append(f"XRETURN_P2 {p2} {vss} {vss} rppd w=1u l={length:.3g}u b=0\n")
    return lines


def widen_c_ex(lines, start, end, side, source):
    # C_ex is the one MIM from g1 to src
    found = [index for index in range(start + 1, end)
             if is_device(lines[index], "cap_cmim") and net(tokens(lines[index])[1]) == "g1"
             and net(tokens(lines[index])[2]) == "src"]
    if len(found) != 1:
        raise ViewError(f"{source}: expected one C_ex (cap_cmim from g1 to src), found {len(found)}")
    line = lines[found[0]]
    lines[found[0]] = re.sub(r"\bl=\S+ w=\S+", f"l={side:g}u w={side:g}u", line)
    if lines[found[0]] == line:
        raise ViewError(f"{source}: C_ex's geometry was not understood: {line.strip()}")


def edit_netlist(text, source, args, schematic):
    lines = text.splitlines(keepends=True)
    if schematic:
        start = next((index for index, line in enumerate(lines)
                      if line.lower().startswith(".subckt lna_tank ")), None)
        if start is None:
            raise ViewError(f"{source}: no .subckt lna_tank")
        end = next((index for index in range(start, len(lines))
                    if lines[index].lower().startswith(".ends")), None)
        if end is None:
            raise ViewError(f"{source}: .subckt lna_tank has no .ends")
    else:
        start, end = core_body(lines, source)

    # Find C1, C_byp and C2 before anything moves
    c1_index, p1, p2 = find_c1(lines, start, end, source)
    vss, bypass_vctl = find_bypass(lines, start, end, source)
    c2_indices = find_c2(lines, start, end, source)

    # Resize C2
    for index in c2_indices:
        lines[index] = resize_finger(lines[index], args.c2_length)
    keep = c2_indices[:min(args.c2_fingers, C2_FINGERS_DRAWN)]
    for index in c2_indices[len(keep):]:
        lines[index] = "* removed finger: " + lines[index]
    extra = []
    for finger in range(C2_FINGERS_DRAWN + 1, args.c2_fingers + 1):
        parts = tokens(lines[c2_indices[finger % C2_FINGERS_DRAWN]])
        parts[0] = f"XSECOND_VAR{finger:02d}"
        extra.append(" ".join(parts[:5] + [part for part in parts[5:] if part.startswith(("w=", "l=", "ng=", "rfmode=", "pre_layout="))]) + "\n")

    # Drive C2 from the bench's tap through its string resistance
    switches = 0 if schematic else cut_control(lines, start, end)
    second = ["* C2's tap from the bench, lna_control detached from vctl\n",
              f"XSECOND_BIAS second_tap {bypass_vctl} {vss} rppd w=1u "
              f"l={squares(args.second_ohm):.3g}u b=0\n"]

    # Replace C1
    added = []
    if args.candidate != "none":
        lines[c1_index] = "* replaced C1: " + lines[c1_index]
        added = candidate_lines(args, p1, p2, vss)
    if args.gate_loop > 0 and not schematic:
        widen_c_ex(lines, start, end, args.gate_loop, source)
    added += return_lines(args, p1, p2, vss) + extra + second
    well = [] if schematic else well_subcircuit(args)
    return "".join(lines[:end] + added + [lines[end]] + well + lines[end + 1:]), switches


def write_core(folder, circuit, args):
    # Point lna_core's includes at the product's blocks, except the edited ones
    source = circuit / "lna_core.spice"
    text = source.read_text()
    own = {"lna_tank.spice"} | ({"lna_stage.spice"} if args.gate_loop > 0 else set())
    lines = []
    for line in text.splitlines(keepends=True):
        if line.lower().startswith(".include "):
            name = line.split()[1]
            target = name if name in own else str(circuit.resolve() / name)
            line = f".include {target}\n"
        lines.append(line)
    text = "".join(lines)
    detached = text.replace("xcontrol band vctl vdd vss lna_control", "xcontrol band vctl_cut vdd vss lna_control")
    if detached == text:
        raise ViewError(f"{source}: lna_control's instance was not found")
    (folder / "lna_core.spice").write_text(detached + "".join(well_subcircuit(args)))

    # Widen C_ex in a copy of lna_stage
    if args.gate_loop > 0:
        stage = (circuit / "lna_stage.spice").read_text()
        widened = re.sub(r"^(XCEX g1 src cap_cmim) w=\S+ l=\S+", rf"\1 w={args.gate_loop:g}u l={args.gate_loop:g}u",
                         stage, flags=re.M)
        if widened == stage:
            raise ViewError("lna_stage.spice: XCEX was not found")
        (folder / "lna_stage.spice").write_text(widened)


def write_attempt(args):
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    circuit = Path(args.circuit)
    command = " ".join(sys.argv[1:])

    # Schematic of the attempt, which signoff matches each view against
    tank = circuit / "lna_tank.spice"
    if not tank.is_file():
        raise ViewError(f"{tank}: schematic is missing")
    text, _ = edit_netlist(tank.read_text(), tank, args, schematic=True)
    (folder / "lna_tank.spice").write_text(f"* lna_tank with C1's place changed: {command}\n" + text)
    write_core(folder, circuit, args)

    # Both sign-off views
    for view in ("c", "rc"):
        source = Path(args.views) / f"lna_core_{view}.spice"
        if not source.is_file():
            raise ViewError(f"{source}: view is missing (run make layout extract)")
        text, switches = edit_netlist(source.read_text(), source, args, schematic=False)
        out = folder / f"lna_core_{view}.spice"
        out.write_text(f"* {source.name} with C1's place changed: {command}\n" + text)
        print(f"first_band_view: wrote {out} (candidate {args.candidate}, "
              f"C2 {args.c2_fingers} of 16/{args.c2_length:g}, {switches} switches detached)")


def main():
    options = argparse.ArgumentParser(description="Copy both sign-off views of lna_core and its schematic with C1's place changed")
    options.add_argument("--views", default="build/views", help="folder of lna_core_c.spice and _rc.spice")
    options.add_argument("--circuit", default="circuit", help="folder of the product's schematics")
    options.add_argument("--out", required=True, help="folder of the attempt")
    options.add_argument("--candidate", choices=["none", *CANDIDATES], required=True)
    options.add_argument("--first-fingers", type=int, default=0, help="override the candidate's count")
    options.add_argument("--beside", type=float, help="side of the fixed MIM beside, um (0: none)")
    options.add_argument("--first-rfmode", type=int, choices=[0, 1], default=1)
    options.add_argument("--bias-ohm", type=float, default=2000.0)
    options.add_argument("--no-junction", dest="junction", action="store_false")
    options.add_argument("--return-ohm", type=float, default=10000.0, help="each DC return, 0: none")
    options.add_argument("--return-at", choices=["p1", "both"], default="both", help="DC returns on p1 alone or on p1 and p2")
    options.add_argument("--block-ideal", action="store_true", help="a lossless block of its typical value")
    options.add_argument("--well-on", choices=["ctl", "p1"], default="ctl", help="the array's well side")
    options.add_argument("--c2-fingers", type=int, default=C2_FINGERS_DRAWN)
    options.add_argument("--c2-length", type=float, default=0.28, help="um")
    options.add_argument("--second-ohm", type=float, default=1700.0, help="C2's tap resistance")
    options.add_argument("--gate-loop", type=float, default=0.0, help="new side of C_ex from g1 to src, um")
    args = options.parse_args()
    if args.c2_fingers < 1:
        options.error("--c2-fingers must be 1 or more")
    try:
        write_attempt(args)
    except ViewError as error:
        print(f"first_band_view: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
