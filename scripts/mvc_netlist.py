#!/usr/bin/env python3
"""Type out the multiple voltage copier from the sizes, drawn wells and trims below.

spice/sprowl_mvc.spice is the drawn cell (devices and MIMs), spice/sprowl_mvc_wells.spice its
well junctions, which Magic does not extract and which LVS could not match inside the cell.

    python3 scripts/mvc_netlist.py                      write both netlists
    python3 scripts/mvc_netlist.py --check              fail if a committed netlist differs
    python3 scripts/mvc_netlist.py --wells FILE         fail if the drawn wells in FILE differ
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "spice" / "sprowl_mvc.spice"
WELLS_TARGET = ROOT / "spice" / "sprowl_mvc_wells.spice"
STEPS = 18

# The cell's ports: the copies, and every inner node that carries a well junction
INNER = [f"t{k}" for k in range(1, STEPS)] + [f"c{k}" for k in range(1, 9)] + ["c17", "c18"]
PORTS = ["vdd", "vss", "v2", "v2b"] + [f"s{code}" for code in range(8)] + INNER
WELL_PORTS = ["vss", "v2b"] + [f"t{k}" for k in range(1, STEPS)] + [f"c{k}" for k in range(1, 9)] \
    + [f"s{code}" for code in range(8)] + ["c17", "c18"]

# ladder unit and column device: nfet_01v8_lvt, (finger width, length, fingers)
LADDER = (32.0, 2.0, 1)
FOLLOWER = (10.0, 0.5, 4)
TOP = (11.0, 0.5, 2)
CASCODE = (2.0, 0.9, 1)

# capacitance of each tap and copy, fF, shared between a MIM to v2 and a MIM to vss
TAP_TOTAL = 400.0
COPY_TOTAL = 600.0

# p-well islands and the deep n-well as drawn by layout/sprowl_mvc.tcl, (area um^2, perimeter um)
DRAWN_WELLS = {LADDER: (133.81, 75.50), FOLLOWER: (56.95, 33.24), TOP: (41.57, 32.08)}
DEEP_WELL = (6151.2, 344.64)
WELL_TOLERANCE = 0.01
SMALLEST_MIM = 4.0

# Junction charge of each p-well against the deep n-well, as a share of its zero-bias
# capacitance, and the trims (fF added to the MIM to v2, taken from the MIM to vss) that
# bring every tap and copy to its settled value on the 0.1 V/ms ramp at tt, 27 C.
JUNCTION_SHARE = 0.8
TAP_TRIM = [0.0, -27.8, -22.8, -18.5, -15.8, -15.4, -14.1, -12.3, -9.9,
            -7.4, -4.4, -1.8, -0.5, 0.3, 0.4, 0.0, -0.0, -0.1]
COPY_TRIM = [0.0, -11.0, -11.3, -10.7, -7.3, -2.7, 1.1, 3.2, 3.0,
             1.2, 3.7, 5.5, 7.9, 7.5, 9.4, 10.5, 11.6, 13.6]


def mos(name, drain, gate, source, body, size, model="nfet_01v8_lvt"):
    width, length, fingers = size
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    line = (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    if fingers > 1:
        line += f" m={fingers} mult={fingers}"
    return line


def well(size):
    """Area (um^2) and perimeter (um) of the p-well around one device, as drawn."""
    return DRAWN_WELLS[size]


def zero_bias_ff(area, perimeter):
    return 0.38 * area + 0.37 * perimeter


def node_total(total, junction, share, trim):
    """Capacitance of a node, raised where its junction and trim would leave its MIM to v2b
    or its MIM to vss under the smallest MIM."""
    return max(total, (junction - trim + 4 * SMALLEST_MIM) / share, (trim + 4 * SMALLEST_MIM) / (1 - share))


def node_totals():
    """Total capacitance (fF) of each tap and each copy, index 1 to 17; index 0 is unused."""
    tap_junction = JUNCTION_SHARE * zero_bias_ff(*well(LADDER))
    copy_junction = JUNCTION_SHARE * zero_bias_ff(*well(FOLLOWER))
    taps = [0.0] + [node_total(TAP_TOTAL, tap_junction, k / STEPS, TAP_TRIM[k]) for k in range(1, STEPS)]
    copies = [0.0] + [node_total(COPY_TOTAL, copy_junction, k / STEPS, COPY_TRIM[k]) for k in range(1, STEPS)]
    return taps, copies


def mim(name, top, bottom, femtofarads):
    if femtofarads < SMALLEST_MIM:
        raise ValueError(f"{name}: {femtofarads:.1f} fF is below the smallest MIM")
    side = math.sqrt(femtofarads / 2.0)
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}"


def copy_names():
    copies = ["vss"] + [f"c{k}" for k in range(1, STEPS + 1)]
    for code in range(8):
        copies[9 + code] = f"s{code}"
    return copies


def netlist():
    taps = ["vss"] + [f"t{k}" for k in range(1, STEPS)] + ["v2"]
    copies = copy_names()
    lines = [
        "* sprowl_mvc: 18-unit ladder on v2 and an anchored NMOS copier column, written by scripts/mvc_netlist.py",
        f".subckt sprowl_mvc {' '.join(PORTS)}",
        "",
        "* Every unit sits in a p-well of its own on its source, all in one deep n-well on v2b.",
        "",
        "* ladder, diode-connected units",
        "* WL = 64 um^2 for tap matching; W/L = 16 keeps 1 pA at ss 0 C and 200 pA at ff 70 C",
    ]
    for k in range(1, STEPS + 1):
        lines.append(mos(f"xl{k}", taps[k], taps[k], taps[k - 1], taps[k - 1], LADDER))

    lines += ["", "* setter, VGS = 0 and one step of VDS like every follower",
              mos("xm0", copies[1], "vss", "vss", "vss", FOLLOWER), "",
              "* followers, copy c(k) of tap t(k)"]
    for k in range(1, STEPS):
        lines.append(mos(f"xm{k}", copies[k + 1], taps[k], copies[k], copies[k], FOLLOWER))
    lines += ["",
              "* Top follower, copy of v2. It is saturated where the others see one step, so it is",
              "* narrower; its error falls about threefold a stage down to s7. The native cascode",
              "* holds its drain near v2 + 0.2 V whatever vdd does.",
              mos("xm18", "d18", "v2", copies[18], copies[18], TOP),
              mos("xk18", "vdd", "v2", "d18", "vss", CASCODE, "nfet_03v3_nvt")]

    lines += ["",
              "* Ratio capacitors. Each tap and copy gets a MIM to v2b and one to vss in the ratio",
              "* k : 18 - k, less its p-well junction in sprowl_mvc_wells, so on any ramp the node",
              "* sits at its share of v2b while the ladder and column are far too weak to move it",
              "* when cold."]
    tap_totals, copy_totals = node_totals()
    for prefix, nodes, totals, size, trims in (("xt", taps, tap_totals, LADDER, TAP_TRIM),
                                               ("xc", copies, copy_totals, FOLLOWER, COPY_TRIM)):
        junction = JUNCTION_SHARE * zero_bias_ff(*well(size))
        for k in range(1, STEPS):
            share = k / STEPS
            up = totals[k] * share - junction + trims[k]
            down = totals[k] * (1 - share) - trims[k]
            lines.append(mim(f"{prefix}u{k}", "v2b", nodes[k], up))
            lines.append(mim(f"{prefix}d{k}", nodes[k], "vss", down))

    lines += ["", ".ends sprowl_mvc", ""]
    return "\n".join(lines)


def wells_netlist():
    taps = ["vss"] + [f"t{k}" for k in range(1, STEPS)] + ["v2"]
    copies = copy_names()
    ladder_well = well(LADDER)
    follower_well = well(FOLLOWER)
    top_well = well(TOP)
    lines = [
        "* sprowl_mvc_wells: well junctions of the drawn copier, written by scripts/mvc_netlist.py",
        f".subckt sprowl_mvc_wells {' '.join(WELL_PORTS)}",
        "",
        "* Every p-well sits in one deep n-well on v2b, so the wells rise with a reference and",
        "* push each node by its share; a deep n-well under each device leaked 20 pA a follower",
        "* at 70 C. Between two signal nodes the junction is sprowl_pw2dn (kit model, rs = 0).",
        f"xwl1 vss v2b sky130_fd_pr__model__parasitic__diode_pw2dn area={ladder_well[0]:.2f} perim={ladder_well[1]:.2f}",
        f"xws vss v2b sky130_fd_pr__model__parasitic__diode_pw2dn area={follower_well[0]:.2f} perim={follower_well[1]:.2f}",
    ]
    for k in range(1, STEPS):
        lines.append(f"xwl{k + 1} {taps[k]} v2b sprowl_pw2dn area={ladder_well[0]:.2f} perim={ladder_well[1]:.2f}")
    for k in range(1, STEPS):
        lines.append(f"xwc{k} {copies[k]} v2b sprowl_pw2dn area={follower_well[0]:.2f} perim={follower_well[1]:.2f}")
    lines.append(f"xwc18 {copies[18]} v2b sprowl_pw2dn area={top_well[0]:.2f} perim={top_well[1]:.2f}")
    lines.append(f"xdnw vss v2b sky130_fd_pr__model__parasitic__diode_ps2dn area={DEEP_WELL[0]:.1f} perim={DEEP_WELL[1]:.2f}")
    lines += ["", ".ends sprowl_mvc_wells", ""]
    return "\n".join(lines)


def drawn_wells(path):
    """Area and perimeter of each junction in a .wells file that the layout script writes."""
    found = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}")
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise ValueError(f"{path}: cannot read '{line}'")
        try:
            found[fields[0]] = (float(fields[4]), float(fields[5]))
        except ValueError:
            raise ValueError(f"{path}: cannot read '{line}'")
    return found


def well_mismatches(found):
    """Junctions whose drawn figures differ from the netlist's by more than the tolerance."""
    expected = {}
    for line in wells_netlist().splitlines():
        if line.startswith("x"):
            fields = dict(item.split("=") for item in line.split()[4:])
            expected[line.split()[0]] = (float(fields["area"]), float(fields["perim"]))
    problems = [f"{name} is not drawn" for name in expected if name not in found]
    problems += [f"{name} is drawn but not in the netlist" for name in found if name not in expected]
    for name in expected:
        if name in found:
            for what, want, got in zip(("area", "perimeter"), expected[name], found[name]):
                if abs(got - want) > WELL_TOLERANCE * want:
                    problems.append(f"{name}: drawn {what} {got:g}, netlist {want:g}")
    return problems


def main(argv):
    outputs = {TARGET: netlist(), WELLS_TARGET: wells_netlist()}
    if argv[1:] == ["--check"]:
        stale = [path for path, text in outputs.items() if not path.exists() or path.read_text() != text]
        for path in stale:
            print(f"{path.relative_to(ROOT)} differs from scripts/mvc_netlist.py", file=sys.stderr)
        return 1 if stale else 0
    if len(argv) == 3 and argv[1] == "--wells":
        try:
            problems = well_mismatches(drawn_wells(argv[2]))
        except ValueError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"mvc_netlist: {problem}", file=sys.stderr)
        return 1 if problems else 0
    if argv[1:]:
        print(__doc__, file=sys.stderr)
        return 2
    for path, text in outputs.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
