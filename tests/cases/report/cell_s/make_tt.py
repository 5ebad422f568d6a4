#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_tt.py  writes the made-up scan cell results tt.json
# ---------------------------------------------------------------------------
# Every table is as a run writes one read from the committed results. Values
# are in ps on the 2 by 2 grid [related][constrained], related and constrained
# slews 0.01 and 0.5 ns. Run from this folder: python3 make_tt.py > tt.json
import json

GRID = [0.01, 0.5]

# name, pin, timing type, table, written, then per history (pass-fail, pushout)
TABLES = [
    ("d_setup", "D", "setup_rising", "rise_constraint", True, {
        "held": ([[52, 104], [113, 176]], [[61, 110], [119, 188]]),
        "changed": ([[49, 106], [111, 170]], [[55, 117], [122, 183]])}),
    ("d_setup", "D", "setup_rising", "fall_constraint", True, {
        "held": ([[50, 114], [118, 172]], [[57, 121], [126, 182]])}),
    ("d_hold", "D", "hold_rising", "rise_constraint", True, {
        "held": ([[-69, -43], [-79, -54]], [[-52, -42], [-74, -46]]),
        "changed": ([[-60, -45], [-81, -51]], [[-58, -38], [-71, -50]])}),
    ("d_hold", "D", "hold_rising", "fall_constraint", True, {
        "changed": ([[-62, -40], [-77, -57]], [[-55, -33], [-68, -49]])}),
    ("scd_setup", "SCD", "setup_rising", "rise_constraint", True, {
        "held": ([[124, 147], [163, 217]], [[131, 152], [171, 224]])}),
    ("scd_setup", "SCD", "setup_rising", "fall_constraint", True, {
        "held": ([[123, 150], [166, 211]], [[127, 158], [175, 219]])}),
    ("scd_hold", "SCD", "hold_rising", "rise_constraint", True, {
        "changed": ([[-24, -2], [-56, -13]], [[-18, 4], [-39, -6]])}),
    ("scd_hold", "SCD", "hold_rising", "fall_constraint", True, {
        "changed": ([[-27, 1], [-44, -17]], [[-21, 7], [-35, -11]])}),
    ("sce_setup", "SCE", "setup_rising", "rise_constraint", False, {
        "held": ([[96, 137], [154, 206]], [[101, 143], [162, 215]])}),
    ("sce_setup", "SCE", "setup_rising", "fall_constraint", True, {
        "held": ([[102, 132], [159, 203]], [[108, 139], [167, 209]])}),
    ("sce_hold", "SCE", "hold_rising", "rise_constraint", True, {
        "changed": ([[-37, -20], [-53, -25]], [[-31, -12], [-47, -19]])}),
    ("sce_hold", "SCE", "hold_rising", "fall_constraint", True, {
        "changed": ([[-34, -22], [-48, -32]], [[-28, -15], [-41, -26]])}),
]


def ns(grid):
    return [[round(value * 1e-3, 6) for value in row] for row in grid]


def entry(pin, table, written, by_history):
    histories = list(by_history)
    state = "{} {}".format(pin, "rises" if table == "rise_constraint" else "falls")
    result = {"table": table, "written": written, "committed": True,
              "reason": "" if written else "misses the interpolated value by 3.4 ps",
              "variables": ["related_pin_transition", "constrained_pin_transition"],
              "kit_related_index": GRID, "kit_constrained_index": GRID,
              "related_index": GRID, "constrained_index": GRID}

    # the written value is the larger history's
    for column, name in ((0, "pass_fail"), (1, "pushout")):
        values, set_by = [], []
        for i in range(2):
            values.append([])
            set_by.append([])
            for j in range(2):
                history = max(histories, key=lambda item: by_history[item][column][i][j])
                values[-1].append(by_history[history][column][i][j])
                set_by[-1].append(history)
        result[name] = ns(values)
        result[name + "_state"] = [[state] * 2 for _ in range(2)]
        result[name + "_history"] = set_by
    result["histories"] = histories
    result["history_values"] = {history: {"pass_fail": ns(grids[0]), "pushout": ns(grids[1])}
                                for history, grids in by_history.items()}
    result["history_dropped"] = None
    result.update({"rounds": 2, "worst_miss_ps": 0.0 if written else 3.4, "worst_where": "",
                   "transients": 0, "cpu_seconds": 0.0, "checks": [], "points": [], "states": []})
    return result


groups = []
for name, pin, timing_type, table, written, by_history in TABLES:
    if not groups or groups[-1]["name"] != name:
        groups.append({"name": name, "pin": pin, "related_pin": "CLK", "timing_type": timing_type, "tables": []})
    groups[-1]["tables"].append(entry(pin, table, written, by_history))

print(json.dumps({"note": "Made-up results for the report tests, written by make_tt.py; the values are invented.",
                  "cell": "cell_s", "constraints": groups}, indent=1))
