#!/usr/bin/env python3
"""Print the sizes that follow from the gm/ID and capacitance tables for the macro's targets.

Usage: size.py TABLE_FOLDER
"""

import csv
import math
import sys
from pathlib import Path

# targets at ss_cold, 1.14 V
READ_CURRENT_UA = 8.0
WINDOW_NS = 0.6
BITLINE_FF = 30.0
SPLIT_TARGET_MV = 160.0
OFFSET_BUDGET_MV = 7.0
# latch and charge sharing at the input gates, referred to the bitlines
OFFSET_EXCESS = 1.3
FANOUT = 4.0
WORDLINE_WIRE_FF = 20.0
CONTROL_WIRE_FF = 30.0
COLUMNS = 16

# cell and periphery as drawn in spice/, W/L in um
CELL = {"pd_a": (0.20, 0.13), "pu_a": (0.90, 0.40), "pg_a": (0.80, 0.45),
        "pd_b": (2.5, 0.45), "pu_b": (0.15, 0.20), "pg_b": (0.20, 0.50)}
PRECHARGE_W = 0.4
INPUT_PAIR = (8.0, 0.25)
TAIL_FF = 8.0
UNIT_INVERTER = (0.5, 1.0)


def read_table(folder, corner):
    path = Path(folder, f"gmid_{corner}.csv")
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make tables first")
    rows = list(csv.DictReader(line for line in path.open() if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    table = {}
    for row in rows:
        key = (row["device"], float(row["l_um"]))
        table.setdefault(key, []).append((float(row["vgs_v"]), float(row["id_sat_ua_per_um"]), float(row["id_lin_ua_per_um"])))
    return table


def read_figures(folder, corner):
    path = Path(folder, f"figures_{corner}.csv")
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make tables first")
    return {row["figure"]: float(row["value"]) for row in csv.DictReader(line for line in path.open() if not line.startswith("#"))}


def current(table, device, length, vgs, column):
    """Current per um at vgs, interpolated linearly in the table; column 1 is saturation, 2 is VDS = 0.1 V."""
    points = table.get((device, length))
    if not points:
        raise SystemExit(f"no table for {device} at L = {length} um")
    for (v0, *c0), (v1, *c1) in zip(points, points[1:]):
        if v0 <= vgs <= v1:
            share = (vgs - v0) / (v1 - v0)
            return c0[column - 1] + share * (c1[column - 1] - c0[column - 1])
    raise SystemExit(f"{device} L = {length} um: vgs = {vgs:.3f} V lies outside the table")


def stack(table, vdd, access, access_w, pull_down, pull_down_w):
    """Read current and storage-node rise of a pass gate in saturation over a pull-down in its linear region.

    The pull-down is taken as a resistor from its VDS = 0.1 V column: I = W J_lin(vdd) V / 0.1.
    """
    low, high = 0.0, vdd / 2
    for _ in range(60):
        node = (low + high) / 2
        through_access = access_w * current(table, *access, vdd - node, 1)
        through_pull_down = pull_down_w * current(table, *pull_down, vdd, 2) * node / 0.1
        low, high = (node, high) if through_pull_down < through_access else (low, node)
    return through_access, node


def stages(load_ff, input_ff):
    return max(1, round(math.log(load_ff / input_ff) / math.log(FANOUT)))


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    folder, corner, vdd = argv[1], "ss_cold", 1.14
    table, figures = read_table(folder, corner), read_figures(folder, corner)
    typical = read_figures(folder, "tt")
    lines = [f"sizes from the tables in {folder} ({corner}, {vdd} V, except where named)", ""]

    # stored-0 read: PG_A (hv) over PD_A (lv)
    pg_w, pg_l = CELL["pg_a"]
    pd_w, pd_l = CELL["pd_a"]
    read, node_a = stack(table, vdd, ("hv_nmos", pg_l), pg_w, ("lv_nmos", pd_l), pd_w)
    per_um = read / pg_w
    needed_w = pg_w * READ_CURRENT_UA / read
    split = read * 1e-6 * WINDOW_NS * 1e-9 / (BITLINE_FF * 1e-15) * 1e3
    lines += ["read path, stored 0 (PG_A hv over PD_A lv)",
              f"  PG_A {pg_w}/{pg_l}, PD_A {pd_w}/{pd_l}: {read:.1f} uA, node A rises to {node_a * 1e3:.0f} mV",
              f"  PG_A width for {READ_CURRENT_UA} uA: {needed_w:.2f} um ({per_um:.1f} uA per um of PG_A in the stack)",
              f"  split after {WINDOW_NS} ns on {BITLINE_FF} fF: {split:.0f} mV (target {SPLIT_TARGET_MV:.0f}, row 60)", ""]

    # stored-1 read: PG_B (lv) over PD_B (hv)
    pgb_w, pgb_l = CELL["pg_b"]
    pdb_w, pdb_l = CELL["pd_b"]
    read_one, node_b = stack(table, vdd, ("lv_nmos", pgb_l), pgb_w, ("hv_nmos", pdb_l), pdb_w)
    lines += ["read path, stored 1 (PG_B lv over PD_B hv)",
              f"  PG_B {pgb_w}/{pgb_l}, PD_B {pdb_w}/{pdb_l}: {read_one:.1f} uA, node B rises to {node_b * 1e3:.0f} mV",
              f"  beta ratio PD_B/PG_B from the tables: "
              f"{pdb_w * current(table, 'hv_nmos', pdb_l, vdd, 2) / (pgb_w * current(table, 'lv_nmos', pgb_l, vdd, 2)):.2f}", ""]

    # sense amplifier input pair (Pelgrom)
    avt = figures["avt_lv_nmos_mv_um"]
    area = (math.sqrt(2) * avt * OFFSET_EXCESS / OFFSET_BUDGET_MV) ** 2
    pair_w, pair_l = INPUT_PAIR
    sigma = math.sqrt(2) * avt * OFFSET_EXCESS / math.sqrt(pair_w * pair_l)
    lines += ["sense amplifier input pair (lv nmos)",
              f"  A_VT {avt:.2f} mV um, excess {OFFSET_EXCESS} for latch and charge sharing",
              f"  area per device for {OFFSET_BUDGET_MV} mV sigma at the bitlines: {area:.2f} um2",
              f"  {pair_w}/{pair_l}: {sigma:.1f} mV sigma", ""]

    # wordline driver
    cgg = {name: value for name, value in typical.items() if name.startswith("cgg_")}
    cell_gates = CELL["pg_a"][0] * cgg["cgg_hv_nmos_450_ff_per_um"] + CELL["pg_b"][0] * cgg["cgg_lv_nmos_130_ff_per_um"]
    wordline = COLUMNS * cell_gates + WORDLINE_WIRE_FF
    unit = UNIT_INVERTER[0] * cgg["cgg_lv_nmos_130_ff_per_um"] + UNIT_INVERTER[1] * cgg["cgg_lv_pmos_130_ff_per_um"]
    count = stages(wordline, unit)
    last = wordline / FANOUT / unit
    lines += ["wordline driver (tt capacitances)",
              f"  load {wordline:.1f} fF ({COLUMNS} x {cell_gates:.2f} fF of pass gates, {WORDLINE_WIRE_FF:.0f} fF wire), unit inverter {unit:.2f} fF",
              f"  {count} stages of fan-out {FANOUT:.0f} from a unit inverter; last stage {last:.1f} x unit "
              f"({UNIT_INVERTER[0] * last:.1f}/{UNIT_INVERTER[1] * last:.1f} um)", ""]

    # control lines across 16 columns
    loads = {"PRE_N": COLUMNS * 3 * PRECHARGE_W * cgg["cgg_lv_pmos_130_ff_per_um"],
             "ISO": COLUMNS * 2 * 0.8 * cgg["cgg_lv_pmos_130_ff_per_um"],
             "ISO_B": COLUMNS * 2 * 0.3 * cgg["cgg_lv_nmos_130_ff_per_um"],
             "SAE": COLUMNS * TAIL_FF}
    lines.append("control line buffers (tt capacitances)")
    for name, gates in loads.items():
        load = gates + CONTROL_WIRE_FF
        lines.append(f"  {name}: {load:.0f} fF, {stages(load, unit)} stages, last {load / FANOUT / unit:.1f} x unit")
    lines += ["", f"fo4 delay, lv: {figures['fo4_lv_rise_ps']:.0f}/{figures['fo4_lv_fall_ps']:.0f} ps rise/fall at {corner}"]
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
