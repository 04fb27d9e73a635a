# Branch currents and headroom of M1, M2 and M3

from rfmeasure import netlist as spice
from rfmeasure import corebench, drops


def probes(devices):
    # Name each finger's current, Vds and Vdsat as short vectors
    lines, names = [], []
    for branch, fingers in devices.items():
        for index, device in enumerate(fingers):
            stem = f"{branch}_{index}"
            for quantity in ("ids", "vds", "vdss"):
                lines.append(f"let {stem}_{quantity} = "
                             f"{spice.operating_vector(device, corebench.CORE, quantity)}")
                names.append(f"{stem}_{quantity}")
    lines.append("let idd = -i(vdd)")
    names.append("idd")
    return lines, names


def figures(devices, printed):
    result = {}
    for branch, fingers in devices.items():
        # Take magnitudes, because a finger written with drain and source exchanged may be
        # reported in either orientation
        currents = [abs(printed[f"{branch}_{index}_ids"]) for index in range(len(fingers))]
        margins = [abs(printed[f"{branch}_{index}_vds"]) - printed[f"{branch}_{index}_vdss"]
                   for index in range(len(fingers))]
        result[f"{branch}_ids_ma"] = 1e3 * sum(currents)
        result[f"{branch}_headroom_v"] = min(margins)
        result[f"{branch}_fingers"] = len(fingers)
    result["idd_total_ma"] = 1e3 * printed["idd"]
    return result


def operating(header, netlist_path, folder, checks=None):
    devices = spice.core_devices(spice.parse(netlist_path))

    # Run the operating point and print every probe
    lines, names = probes(devices)
    if checks is not None:
        more_lines, more_names = drops.probes(checks)
        lines += more_lines
        names += more_names
    control = "op\n" + "\n".join(lines) + "\nprint " + " ".join(names)
    text = corebench.simulate(folder, "bias_point",
                              corebench.deck("bias point of homing-band", header, netlist_path,
                                             corebench.TESTBENCH, control))
    printed = corebench.values(text, names, folder / "bias_point.log")

    result = figures(devices, printed)
    ordered = ["m1_headroom_v", "m2_headroom_v", "m3_headroom_v", "m1_ids_ma", "m2_ids_ma",
               "m3_ids_ma", "idd_total_ma", "m1_fingers", "m2_fingers", "m3_fingers"]
    result = {name: result[name] for name in ordered}
    if checks is not None:
        result.update(drops.figures(checks, printed))
    return result
