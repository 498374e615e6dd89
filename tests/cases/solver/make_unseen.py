#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_unseen.py  unseen solver cases and their RC nets
# ---------------------------------------------------------------------------

import tomllib
from decimal import Decimal
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
INDEX = ROOT / "config" / "index" / "tt_025C_1v80.toml"
COMMAND = "python3 tests/cases/solver/make_unseen.py"

SHARES = (0.12, 0.2, 0.4, 0.6, 0.8, 0.88)
AVOID = (0.0, 0.3, 0.5, 0.7, 1.0)
LOAD_AVOID = (0.0, 0.5, 0.7, 1.0)
CLEARANCE = 0.05
LOAD_CEILING = 0.7

# The index of a three-state output counts the output's own pin capacitance, so ebufn_4's Z
# adds it to every load (Liberty capacitance of Z, 0.0085214403 pF).
OWN_PIN_FF = {"sky130_fd_sc_hd__ebufn_4": Decimal("8.5214")}

ENABLE = "three_state_enable"

# ---- Nets --------------------------------------------------------------------

# Shape, total resistance (ohm) and total wire capacitance (fF)
NETS = [
    ("pi", "50", "2"),
    ("pi", "300", "20"),
    ("pi", "800", "60"),
    ("pi", "1200", "36"),
    ("pi", "2000", "12"),
    ("ladder", "60", "80"),
    ("ladder", "150", "6"),
    ("ladder", "400", "30"),
    ("ladder", "1000", "150"),
    ("ladder", "2000", "50"),
    ("tree", "100", "10"),
    ("tree", "240", "140"),
    ("tree", "600", "40"),
    ("tree", "2000", "90"),
]

SPEF_NETS = ["pi_300r_20f", "ladder_60r_80f", "ladder_400r_30f", "tree_600r_40f"]
SPEF_PREFIX = "spef_"
LADDER_SECTIONS = 10


class Net:
    def __init__(self, name, pins, resistors, capacitors):
        self.name = name
        self.pins = pins
        self.resistors = resistors
        self.capacitors = capacitors

    def resistance(self):
        return sum(ohms for _, _, ohms in self.resistors)

    def capacitance(self):
        return sum(femtofarads for _, femtofarads in self.capacitors)

    def receivers(self):
        return self.pins[1:]


def build(shape, ohms, femtofarads):
    r, c = Decimal(ohms), Decimal(femtofarads)
    name = f"{shape}_{ohms}r_{femtofarads}f"
    node = lambda k: f"{name}:{k}"

    if shape == "pi":
        return Net(name, ["drv", "far"], [("drv", "far", r)], [("drv", c / 2), ("far", c / 2)])

    if shape == "ladder":
        nodes = ["drv"] + [node(k) for k in range(1, LADDER_SECTIONS)] + ["far"]
        resistors = [(a, b, r / LADDER_SECTIONS) for a, b in zip(nodes, nodes[1:])]
        return Net(name, ["drv", "far"], resistors, [(n, c / LADDER_SECTIONS) for n in nodes[1:]])

    # Trunk, then a short branch to near and one three times as long to far, the
    # wire capacitance following the resistance
    resistors = [
        ("drv", node(1), r * Decimal("0.2")),
        (node(1), "near", r * Decimal("0.2")),
        (node(1), node(2), r * Decimal("0.3")),
        (node(2), "far", r * Decimal("0.3")),
    ]
    capacitors = [
        (node(1), c * Decimal("0.2")),
        ("near", c * Decimal("0.2")),
        (node(2), c * Decimal("0.3")),
        ("far", c * Decimal("0.3")),
    ]
    return Net(name, ["drv", "near", "far"], resistors, capacitors)


# The SPEF copies form one design, so each copy gets instances of its own: drv1:Y drives
# the first net, far1:A and near1:A receive on it, and so on
def spef_copy(net, k):
    name = SPEF_PREFIX + net.name
    rename = {pin: f"{pin}{k}:{'Y' if pin == 'drv' else 'A'}" for pin in net.pins}
    change = lambda n: rename.get(n) or n.replace(net.name + ":", name + ":")
    return Net(
        name,
        [change(p) for p in net.pins],
        [(change(a), change(b), ohms) for a, b, ohms in net.resistors],
        [(change(n), femtofarads) for n, femtofarads in net.capacitors],
    )


# ---- Cases -------------------------------------------------------------------

# Cell, related pin, output, sense, timing type, output edge, net, receiver fF in pin order,
# slew interval (0 is the first, -1 the last) and share of that interval
PLAN = [
    ("clkinv_8", "A", "Y", "negative_unate", None, "rise", "ladder_1000r_150f", ["9.5"], 0, 0.4),
    ("clkinv_8", "A", "Y", "negative_unate", None, "fall", "tree_240r_140f", ["6.8", "9.5"], -1, 0.4),
    ("clkinv_8", "A", "Y", "negative_unate", None, "rise", "tree_240r_140f", ["1.2", "2.1"], 7, 0.88),
    ("clkinv_8", "A", "Y", "negative_unate", None, "fall", "spef_ladder_60r_80f", ["6.8"], 10, 0.2),

    ("nand3_1", "A", "Y", "negative_unate", None, "rise", "pi_300r_20f", ["4.7"], 0, 0.2),
    ("nand3_1", "A", "Y", "negative_unate", None, "fall", "tree_600r_40f", ["2.1", "4.7"], 5, 0.8),
    ("nand3_1", "B", "Y", "negative_unate", None, "rise", "ladder_400r_30f", ["3.3"], -1, 0.12),
    ("nand3_1", "B", "Y", "negative_unate", None, "fall", "pi_50r_2f", ["1.2"], 3, 0.6),
    ("nand3_1", "C", "Y", "negative_unate", None, "rise", "tree_2000r_90f", ["1.2", "2.4"], 8, 0.4),
    ("nand3_1", "C", "Y", "negative_unate", None, "fall", "spef_tree_600r_40f", ["2.4", "2.1"], 2, 0.88),

    ("nand2_1", "A", "Y", "negative_unate", None, "rise", "tree_100r_10f", ["1.2", "2.4"], -1, 0.88),
    ("nand2_1", "A", "Y", "negative_unate", None, "fall", "ladder_60r_80f", ["4.2"], 6, 0.4),
    ("nand2_1", "B", "Y", "negative_unate", None, "rise", "pi_1200r_36f", ["9.5"], 1, 0.6),
    ("nand2_1", "B", "Y", "negative_unate", None, "fall", "spef_pi_300r_20f", ["2.4"], 0, 0.8),

    ("buf_1", "A", "X", "positive_unate", None, "rise", "ladder_150r_6f", ["2.1"], 0, 0.12),
    ("buf_1", "A", "X", "positive_unate", None, "fall", "pi_800r_60f", ["4.7"], -1, 0.4),

    ("a221oi_2", "A1", "Y", "negative_unate", None, "rise", "pi_1200r_36f", ["2.1"], -1, 0.8),
    ("a221oi_2", "A1", "Y", "negative_unate", None, "fall", "ladder_150r_6f", ["4.7"], 4, 0.2),
    ("a221oi_2", "A2", "Y", "negative_unate", None, "rise", "tree_600r_40f", ["2.4", "1.2"], 0, 0.6),
    ("a221oi_2", "A2", "Y", "negative_unate", None, "fall", "ladder_2000r_50f", ["2.4"], 9, 0.88),
    ("a221oi_2", "B1", "Y", "negative_unate", None, "rise", "pi_50r_2f", ["4.2"], 6, 0.12),
    ("a221oi_2", "B1", "Y", "negative_unate", None, "fall", "tree_100r_10f", ["6.8", "3.3"], -1, 0.4),
    ("a221oi_2", "B2", "Y", "negative_unate", None, "rise", "ladder_400r_30f", ["9.5"], 3, 0.4),
    ("a221oi_2", "B2", "Y", "negative_unate", None, "fall", "pi_300r_20f", ["6.8"], 7, 0.6),
    ("a221oi_2", "C1", "Y", "negative_unate", None, "rise", "ladder_2000r_50f", ["4.2"], 1, 0.2),
    ("a221oi_2", "C1", "Y", "negative_unate", None, "fall", "pi_2000r_12f", ["1.2"], 10, 0.12),

    ("mux2i_1", "A0", "Y", "negative_unate", None, "rise", "pi_1200r_36f", ["4.7"], 0, 0.88),
    ("mux2i_1", "A0", "Y", "negative_unate", None, "fall", "ladder_150r_6f", ["6.0"], -1, 0.2),
    ("mux2i_1", "A1", "Y", "negative_unate", None, "rise", "tree_100r_10f", ["2.4", "9.5"], 5, 0.2),
    ("mux2i_1", "A1", "Y", "negative_unate", None, "fall", "pi_2000r_12f", ["4.2"], 2, 0.4),
    ("mux2i_1", "S", "Y", "positive_unate", None, "rise", "ladder_400r_30f", ["4.7"], -1, 0.6),
    ("mux2i_1", "S", "Y", "positive_unate", None, "fall", "pi_50r_2f", ["2.7"], 0, 0.12),
    ("mux2i_1", "S", "Y", "negative_unate", None, "rise", "tree_600r_40f", ["1.2", "2.1"], 7, 0.8),
    ("mux2i_1", "S", "Y", "negative_unate", None, "fall", "spef_ladder_400r_30f", ["3.3"], 4, 0.12),

    ("ebufn_4", "A", "Z", "positive_unate", None, "rise", "pi_50r_2f", ["1.5"], 0, 0.4),
    ("ebufn_4", "A", "Z", "positive_unate", None, "fall", "ladder_1000r_150f", ["6.8"], -1, 0.2),
    ("ebufn_4", "A", "Z", "positive_unate", None, "rise", "tree_2000r_90f", ["2.4", "4.2"], 5, 0.6),
    ("ebufn_4", "TE_B", "Z", "negative_unate", ENABLE, "rise", "ladder_60r_80f", ["2.1"], -1, 0.88),
    ("ebufn_4", "TE_B", "Z", "negative_unate", ENABLE, "fall", "pi_800r_60f", ["9.5"], 3, 0.4),
    ("ebufn_4", "TE_B", "Z", "negative_unate", ENABLE, "fall", "ladder_150r_6f", ["1.2"], 0, 0.88),
]


# The key of arcs::liberty_arc_key, as results, the playback report and the sidecar name an arc
def arc_key(related, output, sense, timing_type):
    key = f"{related}-{output}-{sense}"
    return key if timing_type is None else f"{key}-{timing_type}"


def case_name(cell, related, sense, timing_type, edge, net):
    words = [cell, related]
    if timing_type == ENABLE:
        words.append("enable")
    elif related == "S":
        words.append(sense.split("_")[0])
    return "_".join(words + [edge, net])


def five_digits(value):
    return f"{value:#.5g}"


def make_cases(nets, index):
    cases = []
    for cell, related, output, sense, timing_type, edge, net_name, receiver_ff, interval, share in PLAN:
        assert share in SHARES, f"{cell} {related} {edge} {net_name}: share {share}"
        full = "sky130_fd_sc_hd__" + cell
        slews = index[full]["slew_ns"]
        k = interval % (len(slews) - 1)
        low, high = slews[k], slews[k + 1]
        slew = five_digits(low + share * (high - low))
        net = nets[net_name]
        caps = [Decimal(x) for x in receiver_ff]
        own = OWN_PIN_FF.get(full, Decimal(0))
        cases.append({
            "name": case_name(cell, related, sense, timing_type, edge, net_name),
            "cell": full,
            "arc": arc_key(related, output, sense, timing_type),
            "edge": edge,
            "slew": slew,
            "share": (float(slew) - low) / (high - low),
            "interval": k + 1,
            "intervals": len(slews) - 1,
            "net": net,
            "file": "nets.spef" if net_name.startswith(SPEF_PREFIX) else "nets.rc",
            "receivers": dict(zip(net.receivers(), caps)),
            "total": net.capacitance() + sum(caps),
            "load": net.capacitance() + sum(caps) + own,
            "index_pf": index[full]["outputs"][output],
        })
    return cases


# ---- Checks ------------------------------------------------------------------

def check(cases, nets):
    names = [case["name"] for case in cases]
    assert len(names) == len(set(names)), "case names repeat"
    for case in cases:
        name, share = case["name"], case["share"]
        assert all(abs(share - a) >= CLEARANCE for a in AVOID), f"{name}: slew at share {share:.3f}"
        assert len(case["slew"].replace(".", "").lstrip("0")) == 5, f"{name}: slew {case['slew']}"
        loads = [Decimal(repr(pf)) * 1000 for pf in case["index_pf"]]
        assert loads[0] < case["load"] <= loads[-1] * Decimal(LOAD_CEILING), f"{name}: load {case['load']} fF"
        k = max(i for i, ff in enumerate(loads) if ff <= case["load"])
        along = float((case["load"] - loads[k]) / (loads[k + 1] - loads[k]))
        assert all(abs(along - a) >= CLEARANCE for a in LOAD_AVOID), f"{name}: load at share {along:.3f}"
        assert all(1 <= c <= 10 for c in case["receivers"].values()), f"{name}: receiver capacitance"

    for net in nets.values():
        assert 50 <= net.resistance() <= 2000, f"{net.name}: {net.resistance()} ohm"
        assert 2 <= net.capacitance() <= 150, f"{net.name}: {net.capacitance()} fF"
        nodes = {node for node, _ in net.capacitors}
        assert len(nodes) == len(net.capacitors), f"{net.name}: two caps on one node"

        # Tree check: one resistor fewer than nodes, every node reached from the driver
        touched = {n for a, b, _ in net.resistors for n in (a, b)}
        assert len(net.resistors) == len(touched) - 1, f"{net.name}: not a tree"
        reached, frontier = {net.pins[0]}, [net.pins[0]]
        while frontier:
            n = frontier.pop()
            for a, b, _ in net.resistors:
                for x, y in ((a, b), (b, a)):
                    if x == n and y not in reached:
                        reached.add(y)
                        frontier.append(y)
        assert reached == touched and set(net.pins) <= reached and nodes <= reached, f"{net.name}: not connected"

    # Coverage
    slews = [case["slew"] for case in cases]
    assert len(slews) == len(set(slews)), "two cases share a slew"
    edges = {}
    for case in cases:
        edges.setdefault((case["cell"], case["arc"]), set()).add(case["edge"])
    assert all(e == {"rise", "fall"} for e in edges.values()), "an arc misses an output edge"
    for net in nets.values():
        users = sum(case["net"] is net for case in cases)
        assert users >= (1 if net.name.startswith(SPEF_PREFIX) else 2), f"{net.name}: {users} cases"

    first = sum(case["interval"] == 1 for case in cases)
    last = sum(case["interval"] == case["intervals"] for case in cases)
    assert first >= 4 and last >= 4, f"{first} cases in the first slew interval, {last} in the last"
    assert sum(case["file"] == "nets.spef" for case in cases) >= 3, "too few SPEF cases"


# ---- Writers -----------------------------------------------------------------

def rule(mark, name, description):
    line = mark + " " + "-" * 75
    return f"{line}\n{mark} {name}  {description}\n{line}\n"


def generated(mark):
    return f"{mark} Generated by `{COMMAND}`; do not edit.\n"


def number(value):
    return format(value.normalize(), "f")


def write_rc(path, nets):
    text = rule("#", path.name, "RC nets of the solver cases, in ohm and fF")
    text += generated("#")
    for net in nets:
        text += f"\nnet {net.name}\n"
        text += "".join(f"  pin  {pin}\n" for pin in net.pins)
        text += "".join(f"  res  {a}  {b}  {number(ohms)}\n" for a, b, ohms in net.resistors)
        text += "".join(f"  cap  {node}  {number(ff)}\n" for node, ff in net.capacitors)
        text += "end\n"
    path.write_text(text)


def write_spef(path, nets):
    text = rule("//", path.name, "SPEF copies of four solver nets")
    text += generated("//")
    text += "\n".join([
        '',
        '*SPEF "IEEE 1481-1998"',
        '*DESIGN "unseen"',
        '*DATE "make_unseen.py"',
        '*VENDOR "egwave"',
        '*PROGRAM "make_unseen.py"',
        '*VERSION "1.0"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        '*DIVIDER /',
        '*DELIMITER :',
        '*BUS_DELIMITER [ ]',
        '*T_UNIT 1 NS',
        '*C_UNIT 1 PF',
        '*R_UNIT 1 OHM',
        '*L_UNIT 1 HENRY',
        '',
    ])
    pf = lambda ff: number(ff / 1000)
    for net in nets:
        text += f"\n*D_NET {net.name} {pf(net.capacitance())}\n*CONN\n"
        text += f"*I {net.pins[0]} O\n"
        text += "".join(f"*I {pin} I\n" for pin in net.receivers())
        text += "*CAP\n"
        text += "".join(f"{k} {node} {pf(ff)}\n" for k, (node, ff) in enumerate(net.capacitors, 1))
        text += "*RES\n"
        text += "".join(f"{k} {a} {b} {number(ohms)}\n" for k, (a, b, ohms) in enumerate(net.resistors, 1))
        text += "*END\n"
    path.write_text(text)


def write_cases(path, cases):
    text = rule("#", path.name, "unseen playback cases of the RC-net solver")
    text += generated("#")
    text += "#\n"
    text += "# Each case plays the cell's characterised output waveform into its net, loaded by the\n"
    text += "# receivers in fF, and must match ngspice on the worst far-end delay and slew to within\n"
    text += "# 5% or 2 ps, whichever is larger. Slews are 20-80% input transition times in ns.\n"
    for case in cases:
        receivers = ", ".join(f"{key(pin)} = {number(ff)}" for pin, ff in case["receivers"].items())
        text += "\n[[case]]\n"
        text += f'name      = "{case["name"]}"\n'
        text += f'cell      = "{case["cell"]}"\n'
        text += f'arc       = "{case["arc"]}"\n'
        text += f'edge      = "{case["edge"]}"\n'
        text += f'slew      = {case["slew"]}\n'
        text += f'net       = {{ file = "{case["file"]}", name = "{case["net"].name}" }}\n'
        text += f"receivers = {{ {receivers} }}\n"
    tomllib.loads(text)
    path.write_text(text)


# Instance pins need quoting as TOML keys
def key(pin):
    return f'"{pin}"' if ":" in pin else pin


# ---- Summary -----------------------------------------------------------------

def summary(cases):
    head = ["name", "cell", "arc", "edge", "slew ns", "share", "interval", "net", "R ohm", "C wire fF", "total fF", "load fF", "of last"]
    rows = []
    for case in cases:
        net = case["net"]
        last_ff = Decimal(repr(case["index_pf"][-1])) * 1000
        rows.append([
            case["name"],
            case["cell"].removeprefix("sky130_fd_sc_hd__"),
            case["arc"],
            case["edge"],
            case["slew"],
            f'{case["share"]:.3f}',
            f'{case["interval"]}/{case["intervals"]}',
            net.name,
            number(net.resistance()),
            number(net.capacitance()),
            number(case["total"]),
            number(case["load"]),
            f"{float(case['load'] / last_ff):.0%}",
        ])
    widths = [max(len(str(row[k])) for row in rows + [head]) for k in range(len(head))]
    for row in [head] + rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(f"\n{len(cases)} cases. The load is the total as the output's index counts it, with ebufn_4's own")
    print("Z pin capacitance added, and is given as a share of the index's last entry.")


# ---- Main --------------------------------------------------------------------

def main():
    index = {}
    for cell in tomllib.loads(INDEX.read_text())["cell"]:
        outputs = {output["name"]: output["index_pf"] for output in cell["output"]}
        index[cell["name"]] = {"slew_ns": cell["slew_ns"], "outputs": outputs}

    rc_nets = [build(*shape) for shape in NETS]
    chosen = [net for net in rc_nets if net.name in SPEF_NETS]
    spef_nets = [spef_copy(net, k) for k, net in enumerate(chosen, 1)]
    nets = {net.name: net for net in rc_nets + spef_nets}

    cases = make_cases(nets, index)
    check(cases, nets)

    write_rc(HERE / "nets.rc", rc_nets)
    write_spef(HERE / "nets.spef", spef_nets)
    write_cases(HERE / "unseen.toml", cases)
    summary(cases)


if __name__ == "__main__":
    main()
