"""Wiring capacitance of the extracted phebe_stage against the budgets of its drawing."""

import os
import pathlib
import re
import sys

SLICES = ("lo", "hi")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)

# budgets in fF
BOTTOM_PLATE = 20.0
TOP_PLATE = 25.0
TOP = 60.0
SIDES = 0.2
MIRROR = 0.2
TOP_NODES = 1.0


class WiringError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def lines_of(text):
    """Logical lines, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise WiringError("continuation line before any element")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def read_couplings(path, cell="phebe_stage"):
    """Capacitance in fF between each pair of nets of the cell, from its capacitors."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read ({error.strerror})") from None
    couplings = {}
    inside = False
    found = False
    for line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise WiringError(f"{path}: capacitor line {line!r} has no value")
            a, b = words[1], words[2]
            if a != b:
                key = tuple(sorted((a, b)))
                couplings[key] = couplings.get(key, 0.0) + value(words[3]) * 1e15
    if not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    if not couplings:
        raise WiringError(f"{path}: {cell} holds no capacitors")
    return couplings


def pairs():
    """Nets of each differential pair of the stage, p side first, as the extraction names them."""
    result = [("vip", "vin"), ("tp", "tn")]
    for slice in SLICES:
        result += [(f"{slice}bp", f"{slice}bn"), (f"{slice}p", f"{slice}n")]
        result += [(f"x{slice}_{p}", f"x{slice}_{n}") for p, n in (("cip", "cin"), ("crp", "crn"))]
        for net in ("sig_top", "thr_top", "thr_bottom"):
            result.append((f"x{slice}_xsampler_{net}_p", f"x{slice}_xsampler_{net}_n"))
        comparator = [("latch_p", "latch_n"), ("integ_p", "integ_n"), ("rail_p", "rail_n")]
        comparator += [(f"plate_p{bit}", f"plate_n{bit}") for bit in range(4)]
        result += [(f"x{slice}_xcomparator_{p}", f"x{slice}_xcomparator_{n}") for p, n in comparator]
    return result


def totals(couplings):
    total = {}
    for (a, b), capacitance in couplings.items():
        total[a] = total.get(a, 0.0) + capacitance
        total[b] = total.get(b, 0.0) + capacitance
    return total


def mirror_differences(couplings):
    """Largest |C(p, k) - C(n, mirror of k)| over every pair and neighbour, with the pair and neighbour."""
    mirror = {}
    for p, n in pairs():
        mirror[p], mirror[n] = n, p
    neighbours = {}
    for (a, b), capacitance in couplings.items():
        neighbours.setdefault(a, {})[b] = capacitance
        neighbours.setdefault(b, {})[a] = capacitance
    worst = (0.0, "", "")
    for p, n in pairs():
        if p not in neighbours and n not in neighbours:
            continue
        own_p = neighbours.get(p, {})
        own_n = neighbours.get(n, {})
        for net in set(own_p) | {mirror.get(k, k) for k in own_n}:
            if net in (p, n):
                continue
            difference = abs(own_p.get(net, 0.0) - own_n.get(mirror.get(net, net), 0.0))
            if difference > worst[0]:
                worst = (difference, f"{p}/{n}", net)
    return worst


def own_plates():
    """The other plate of each sampling capacitor, both ways.

    The fringe between a capacitor's own plates acts as more Cs, so the plate budgets leave it out and it is
    printed on its own.
    """
    result = {}
    for s in SLICES:
        plates = [(f"x{s}_xsampler_sig_top_{side}", f"{s}b{side}") for side in "pn"]
        plates += [(f"x{s}_xsampler_thr_top_{side}", f"x{s}_xsampler_thr_bottom_{side}") for side in "pn"]
        for top, bottom in plates:
            result[top] = {bottom}
            result[bottom] = {top}
    return result


def plate_fringes(couplings):
    return {net: sum(couplings.get(tuple(sorted((net, other))), 0.0) for other in others)
            for net, others in own_plates().items()}


def largest(total, nets):
    missing = [net for net in nets if net not in total]
    if missing:
        raise WiringError(f"no capacitance on {', '.join(missing)}")
    return max((total[net], net) for net in nets)


def figures(couplings):
    """Each budgeted figure in fF, with the net that sets it and its budget."""
    total = totals(couplings)
    fringe = plate_fringes(couplings)
    wiring = {net: capacitance - fringe.get(net, 0.0) for net, capacitance in total.items()}
    bottoms = [f"{s}b{side}" for s in SLICES for side in "pn"]
    bottoms += [f"x{s}_xsampler_thr_bottom_{side}" for s in SLICES for side in "pn"]
    tops = [f"x{s}_xsampler_{kind}_top_{side}" for s in SLICES for kind in ("sig", "thr") for side in "pn"]
    inputs = [f"x{s}_{net}" for s in SLICES for net in ("cip", "cin", "crp", "crn")]
    result = {
        "bottom_plate_ff": (*largest(wiring, bottoms), BOTTOM_PLATE),
        "top_plate_ff": (*largest(wiring, tops), TOP_PLATE),
        "comparator_input_ff": (*largest(total, inputs), TOP_PLATE),
        "top_ff": (*largest(total, ["top"]), TOP),
    }

    for name in ("latch", "integ"):
        worst = (-1.0, "")
        for s in SLICES:
            p, n = (f"x{s}_xcomparator_{name}_{side}" for side in "pn")
            largest(total, [p, n])
            worst = max(worst, (abs(total[p] - total[n]), f"{p}/{n}"))
        result[f"{name}_sides_ff"] = (*worst, SIDES)

    worst = (-1.0, "")
    for s in SLICES:
        for side in "pn":
            signal, threshold = (f"x{s}_xsampler_{kind}_top_{side}" for kind in ("sig", "thr"))
            worst = max(worst, (abs(total[signal] - total[threshold]), f"{signal}/{threshold}"))
    result["top_nodes_ff"] = (*worst, TOP_NODES)

    difference, pair, net = mirror_differences(couplings)
    result["mirror_coupling_ff"] = (difference, f"{pair} to {net}", MIRROR)
    return result


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m phebe.wiring [EXTRACTED_NETLIST]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("wiring: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        couplings = read_couplings(path)
        result = figures(couplings)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"wiring_total_ff = {sum(couplings.values()):.1f}")
    print(f"plate_fringe_ff = {max(plate_fringes(couplings).values()):.3f}")
    misses = 0
    for name, (figure, where, budget) in result.items():
        print(f"{name} = {figure:.3f}")
        if figure > budget:
            misses += 1
            print(f"note: {name} {figure:.3f} fF on {where}, budget {budget} fF")
    print(f"wiring_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
