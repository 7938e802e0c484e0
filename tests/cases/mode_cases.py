"""Types out the mode bench cases: python3 tests/cases/mode_cases.py (from the project's root).

Each case is a set of breakpoints, one vector at a time, on the schedule of its
deck. OUT is an ideal comparator whose edges take 0.2 us, so the post script
reads each threshold 2 us before the middle of its edge.
"""
from pathlib import Path

HIGH = 1.8
FOLDER = Path(__file__).resolve().parent


def held(edges, end, start=0.0):
    """Levels that change in 10 ns at each (time, level)."""
    points, level = [(0, start)], start
    for time, new in edges:
        points += [(time, level), (round(time + 0.01, 2), new)]
        level = new
    return points + [(end, level)]


def toggled(times):
    edges, level = [], 0.0
    for time in times:
        level = HIGH - level
        edges.append((time, level))
    return edges


def write(name, title, vectors):
    lines = [f"# {title}", "# typed out by tests/cases/mode_cases.py",
             "# vector, time in us, value (V; drive in mV from INM); linear between points"]
    for vector, points in vectors:
        lines += [f"{vector},{time:g},{value:g}" for time, value in points]
    (FOLDER / name).write_text("\n".join(lines) + "\n")


# hys_change: V_H read at 23.6 mV and V_L at -23.6 mV in both reads
CHANGE_END = 2165
write("hys_change_held.csv", "hys_change: code 0 kept through the writes", [
    ("vdd", [(0, 0), (10, HIGH), (CHANGE_END, HIGH)]),
    ("drive", [(0, 5), (60, 5), (435, 80), (440, -5), (815, -80), (825, 18), (1060, 18), (1070, 80),
               (1110, 80), (1120, -18), (1400, -18), (1405, -5), (1780, -80), (1785, 5), (2160, 80),
               (CHANGE_END, 80)]),
    ("out", [(0, 0), (154.9, 0), (155.1, HIGH), (534.9, HIGH), (535.1, 0), (1061.9, 0), (1062.1, HIGH),
             (1499.9, HIGH), (1500.1, 0), (1879.9, 0), (1880.1, HIGH), (CHANGE_END, HIGH)]),
    ("hys0", held(toggled([850, 900, 960, 1010, 1150, 1200, 1260, 1310, 1350]), CHANGE_END)),
    ("hys1", held(toggled([860, 910, 950, 1000, 1160, 1210, 1250, 1300, 1360]), CHANGE_END)),
    ("phase", held([(60, 1), (830, 2), (1060, 3), (1140, 4), (1400, 5)], CHANGE_END)),
])

# hys_after_pd: code 3 written during PD, V_H read at 49.6 mV and V_L at -49.6 mV
PD_END = 1160
write("hys_after_pd_code3.csv", "hys_after_pd: code 3 written during PD", [
    ("vdd", [(0, 0), (10, HIGH), (PD_END, HIGH)]),
    ("drive", [(0, 80), (200, 80), (210, 5), (400, 5), (775, 80), (780, -5), (1155, -80), (PD_END, -80)]),
    ("out", [(0, 0), (30, 0), (30.2, HIGH), (100.05, HIGH), (100.25, 0), (624.9, 0), (625.1, HIGH),
             (1004.9, HIGH), (1005.1, 0), (PD_END, 0)]),
    ("pd", held([(100, HIGH), (300, 0)], PD_END)),
    ("hys0", held([(150, HIGH)], PD_END)),
    ("hys1", held([(160, HIGH)], PD_END)),
    ("phase", held([(60, 1), (100, 2), (300, 3), (400, 4)], PD_END)),
])
