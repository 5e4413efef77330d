"""Cyclic TDC of sixteen pulse-shrinking cells.

A pulse of width w entering cell k leaves it w - s_k(w) wide, and one that is narrower
than the death width w_die leaves nothing. Each pass also loses the loop gates' shrink g
between B8 and the loop entry. The code is the number of taps that the pulse reached,
16*m + p, plus the offset K0 of the sequencer.
"""

import json
from pathlib import Path

import numpy as np

from . import measure, ngspice

CELLS = 16
K0 = 78
NODES = ["xtdc.head"] + [f"xtdc.tap{k}" for k in range(1, CELLS + 1)]


OPEN_AT = 30.0
REST = 45.0
NARROWEST = 3.5


def single_starts(singles):
    """Start of each single pass (ns), and the time at which the loop closes."""
    starts = []
    at = OPEN_AT
    for width in singles:
        starts.append(at)
        at += width + REST
    return starts, at if singles else OPEN_AT + REST


def characterisation_deck(header, netlist, vdd, circulated=5.0, singles=(10.0,)):
    """Single passes with the loop open, then a pulse that circulates until it dies.

    The shrink bench's own recipe: the circulated pulse gives each cell's shrink pass by pass
    down to the death width, with the loop's own recovery time between passes, and each
    single pass gives the shrink of a cell that has rested, at its own width.
    """
    starts, run_at = single_starts(singles)
    start = run_at + 5.0
    points = "0 0"
    for at, width in zip(starts, singles):
        points += f" {at}n 0 {at + 0.1}n {vdd} {at + width}n {vdd} {at + width + 0.1}n 0"
    points += f" {start}n 0 {start + 0.1}n {vdd} {start + circulated}n {vdd} {start + circulated + 0.1}n 0"
    saved = " ".join(f"v({node})" for node in ["pulse"] + NODES)
    return f"""tdc characterisation, single passes and a pulse circulated until it dies
.include {header}
.include {ngspice.STDCELLS}
.include {netlist}
.include {ngspice.ROOT}/spice/tdc.spice

* supply ramped from zero, because the closed loop's operating point fails cold
vsupply vdd 0 pwl(0 0 2n {vdd})

* driven as the pulse former drives the loop input, through an edge combiner and the merge
vstart start 0 pwl({points})
xbuffer started start vdd 0 sg13g2_buf_1
xcombine start_n started vdd vdd 0 sg13g2_nand2_1
xmerge pulse start_n vdd vdd 0 sg13g2_nand2_2
vclear clear 0 pwl(0 0 25n 0 25.1n {vdd})
xclear clear_n clear vdd 0 sg13g2_buf_1
vhold hold 0 pwl(0 0 {run_at}n 0 {run_at + 0.1}n {vdd})
xrun run hold vdd 0 sg13g2_buf_1

xtdc pulse run clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd 0 tdc

* death watch, emptied while B7 is high, passes 4 V once B7 has been low for 40 ns
iwatch 0 watch pwl(0 0 {start}n 0 {start + 0.1}n 1u)
cwatch watch 0 10f
swatch watch 0 busy 0 emptied
.model emptied sw vt=0.6 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved} v(watch)
stop when v(watch) > 4
tran 20p 2000n
wrdata characterisation.txt {saved} v(watch)
.endc
.end
"""


def monotone_cubic(x, y, at):
    """Piecewise cubic through (x, y) that keeps each interval monotone (Fritsch and Carlson).

    The shrink rises steeply towards the death width, where a straight line between two
    passes would lie above the curve.
    """
    if x.size < 3:
        return np.interp(at, x, y)
    step = np.diff(x)
    slope = np.diff(y) / step
    tangent = np.empty_like(y)
    tangent[0], tangent[-1] = slope[0], slope[-1]
    inner_left, inner_right = slope[:-1], slope[1:]
    left, right = step[:-1], step[1:]
    w1, w2 = 2 * right + left, right + 2 * left
    same = inner_left * inner_right > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (w1 + w2) / (w1 / inner_left + w2 / inner_right)
    tangent[1:-1] = np.where(same, mean, 0.0)
    i = np.clip(np.searchsorted(x, at) - 1, 0, x.size - 2)
    t = (at - x[i]) / step[i]
    return ((1 + 2 * t) * (1 - t) ** 2 * y[i] + t * (1 - t) ** 2 * step[i] * tangent[i]
            + t * t * (3 - 2 * t) * y[i + 1] + t * t * (t - 1) * step[i] * tangent[i + 1])


def runaway(widths, shrinks):
    """Shrink against width for all cells together, made non-increasing in width.

    Adjacent points that break the order are pooled to their mean (pool adjacent
    violators), so that the cells' own spread leaves one curve that rises as the width
    falls. Points at one width are merged. Returns (widths, shrinks), width rising.
    """
    order = np.argsort(widths)
    widths, shrinks = np.asarray(widths, float)[order], np.asarray(shrinks, float)[order]
    blocks = []                 # [mean, count]
    for value in shrinks:
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] < blocks[-1][0]:
            mean, count = blocks.pop()
            blocks[-1][0] = (blocks[-1][0] * blocks[-1][1] + mean * count) / (blocks[-1][1] + count)
            blocks[-1][1] += count
    fitted = np.concatenate([np.full(count, mean) for mean, count in blocks])
    unique, index = np.unique(widths, return_inverse=True)
    return unique, np.bincount(index, fitted) / np.bincount(index)


class Core:
    """Per-cell shrink against input width, entry and gates' shrink, and death width.

    A cell that rested before the pulse (the first pass) shrinks it by fresh_k(w), and a
    cell that passed the pulse one loop earlier by cycled_k(w). Both are interpolated in
    w. Above the widest circulated width, cycled_k follows fresh_k with the difference
    that the two had at the circulated width. Below a cycled table's narrowest width, where
    the shrink runs away towards the death width, a cell's shrink rises as the runaway of
    all sixteen cells' later passes together rises: the circulated pulse crosses that
    region in a few cells only, each at another width, so one cell's own points cannot
    show the curve. A fresh table goes on along its own two narrowest points, because the
    later passes' runaway belongs to cells that did not rest, and the single passes of the
    characterisation reach below the narrowest pulse that a reading converts.
    """

    def __init__(self, fresh, cycled, gates, entry, death):
        self.fresh = fresh      # 16 pairs of arrays (width, shrink), seconds, width rising
        self.cycled = cycled    # 16 pairs of arrays (width, shrink)
        self.gates = gates      # (width at B8, loop_and and loop_or's shrink) a pass
        self.entry = entry      # (width at the TDC input, loop_or's shrink to the head)
        self.death = death      # narrowest width that a cell passes (s)
        points = [table for table in cycled if table[0].size]
        self.runaway = runaway(np.concatenate([x for x, _ in points]),
                               np.concatenate([y for _, y in points])) if points else None

    def _runaway_at(self, width):
        """The pooled runaway at width, on the slope of its first step below its range."""
        x, y = self.runaway
        # a pulse is dead long before zero width; the clip keeps dead entries finite
        width = np.maximum(np.asarray(width, float), 0.0)
        if x.size == 1:
            return np.full(np.shape(width), y[0])
        first = (y[1] - y[0]) / (x[1] - x[0])
        return np.where(width < x[0], y[0] + first * (width - x[0]), np.interp(width, x, y))

    def _rise(self, width, narrowest):
        """The pooled runaway's rise from a table's narrowest width down to width."""
        return np.maximum(self._runaway_at(width) - self._runaway_at(narrowest), 0.0)

    def _later(self, table, width):
        """A cycled table, and below its narrowest width the rise of the pooled runaway."""
        x, y = table
        width = np.asarray(width, float)
        inside = self._table(table, np.maximum(width, x[0]))
        return np.where(width < x[0], y[0] + self._rise(width, x[0]), inside)

    @staticmethod
    def _table(table, width):
        x, y = table
        width = np.asarray(width, float)
        if x.size == 1:
            return np.full(np.shape(width), y[0])
        inside = monotone_cubic(x, y, np.clip(width, x[0], x[-1]))
        slope = (y[1] - y[0]) / (x[1] - x[0])
        below = np.maximum(y[0] + slope * (width - x[0]), y[0])
        return np.where(width < x[0], below, inside)

    def shrink(self, k, width, first):
        fresh = self._table(self.fresh[k], width)
        cycled_x, cycled_y = self.cycled[k]
        if cycled_x.size == 0:
            cycled = fresh
        else:
            top = cycled_x[-1]
            step = cycled_y[-1] - self._table(self.fresh[k], np.array(top))
            cycled = np.where(width > top, fresh + step, self._later(self.cycled[k], width))
        return np.where(first, fresh, cycled)

    def first_pass_margin(self, width):
        """Least margin (s) of a first pass of input width over each cell's narrowest fresh width.

        A negative margin means that the first pass left the characterised range.
        """
        w = float(width) - float(self._table(self.entry, np.array(width)))
        margin = np.inf
        for k in range(CELLS):
            margin = min(margin, w - self.fresh[k][0][0])
            w -= float(self.shrink(k, np.array(w), True))
        return margin

    def convert(self, width, k0=K0, limit=8192):
        """Codes of input widths (s): taps reached plus K0."""
        width = np.atleast_1d(np.asarray(width, float))
        w = width - self._table(self.entry, width)
        alive = w >= self.death
        taps = np.zeros(width.shape, int)
        step = 0
        while alive.any():
            k = step % CELLS
            if k == 0 and step:
                w = w - self._table(self.gates, w)
                alive &= w >= self.death
            w = w - self.shrink(k, w, step < CELLS)
            alive &= w > 0
            taps += alive
            alive &= w >= self.death
            step += 1
            if step > limit:
                raise RuntimeError("a pulse outlived the model's limit of cells")
        return taps + k0

    def mean_cycled(self, width):
        return float(np.mean([self.shrink(k, np.array(width), False) for k in range(CELLS)]))

    def to_json(self):
        def pairs(table):
            return {"width_ns": [float(x) * 1e9 for x in table[0]],
                    "shrink_ps": [float(y) * 1e12 for y in table[1]]}
        return {
            "fresh": [pairs(t) for t in self.fresh],
            "cycled": [pairs(t) for t in self.cycled],
            "gates": pairs(self.gates),
            "entry": pairs(self.entry),
            "death_ns": self.death * 1e9,
        }


def _sorted(widths, shrinks):
    widths, shrinks = np.asarray(widths, float), np.asarray(shrinks, float)
    order = np.argsort(widths)
    return widths[order], shrinks[order]


def read_characterisation(path, vdd, circulated=5.0, singles=(10.0,)):
    """Core parameters from the waveforms of characterisation_deck."""
    waves = measure.read_waveforms(path)
    time = waves["time"]
    if waves["v(watch)"][-1] < 4:
        raise measure.WaveformError(f"{path}: the pulse still circulated at the end of the run")
    level = vdd / 2
    starts, run_at = single_starts(singles)
    run_at *= 1e-9

    # single passes, loop open, each in its own window
    ends = [at * 1e-9 - 1e-9 for at in starts[1:]] + [run_at]
    passes_single = []
    entry_points = []
    for at, end, width in zip(starts, ends, singles):
        begin = at * 1e-9 - 1e-9
        port = measure.widths(time, waves["v(pulse)"], level, begin, end)
        nodes = [measure.widths(time, waves[f"v({n})"], level, begin, end) for n in NODES]
        # a narrow single pass may die in the line's last cells at a hot corner with
        # mismatch; the cells that it crossed keep their points, the rest have none
        reached = next((j for j, n in enumerate(nodes) if n.size == 0), len(nodes))
        if port.size != 1 or reached == 0 or any(n.size != 1 for n in nodes[:reached]) \
                or any(n.size != 0 for n in nodes[reached:]):
            raise measure.WaveformError(f"the single pass of {width:g} ns did not pass each tap "
                                        "once up to where it died")
        widths = [n[0] for n in nodes[:reached]]
        passes_single.append([(widths[j], widths[j] - widths[j + 1]) if j + 1 < reached else None
                              for j in range(CELLS)])
        entry_points.append((port[0], port[0] - widths[0]))

    # circulated pulse, loop closed: node j sees the pulse once a pass
    port = measure.widths(time, waves["v(pulse)"], level, run_at)
    seen = [measure.widths(time, waves[f"v({n})"], level, run_at) for n in NODES]
    if port.size != 1 or seen[0].size < 2:
        raise measure.WaveformError("the circulated pulse did not come round to the loop entry")
    entry_points.append((port[0], port[0] - seen[0][0]))
    passes = seen[0].size

    fresh, cycled, passed, died = [], [], [], []
    for k in range(CELLS):
        n_in, n_out = seen[k].size, seen[k + 1].size
        if n_out > n_in or n_in - n_out > 1:
            raise measure.WaveformError(f"cell {k + 1} saw {n_in} passes in and {n_out} out")
        w_in, w_out = seen[k][:n_out], seen[k + 1][:n_out]
        points = [(w_in[0], w_in[0] - w_out[0])]
        points += [single[k] for single in passes_single]
        fresh.append(points)
        cycled.append(_sorted(w_in[1:], (w_in - w_out)[1:]))
        passed.extend(w_in)
        died.extend(seen[k][n_out:n_in])

    # the single passes ran with the loop open, where loop_and loads B8 unlike a conversion,
    # so B8's shrink of a single pulse is B7's plus B8's difference in the circulated first pass
    (_, circulated7), *singles7 = fresh[CELLS - 2]
    (w8, circulated8), *singles8 = fresh[CELLS - 1]
    fresh[CELLS - 1] = [(w8, circulated8)] + [
        None if single8 is None else (single8[0], single7[1] + circulated8 - circulated7)
        for single8, single7 in zip(singles8, singles7)]
    fresh = [_sorted(*zip(*[point for point in points if point is not None])) for points in fresh]

    # gates a pass: from B8 of one pass to the loop entry of the next, where the pulse
    # may die as well
    gates_w = seen[CELLS][: passes - 1]
    gates_s = gates_w - seen[0][1 : gates_w.size + 1]
    if gates_w.size == 0:
        raise measure.WaveformError("no whole pass to take the gates' shrink from")
    passed.extend(gates_w)
    if seen[CELLS].size == passes:
        died.append(seen[CELLS][-1])

    if not died:
        raise measure.WaveformError("the circulated pulse did not die")
    larger = [w for w in passed if w > max(died)]
    death = 0.5 * (max(died) + min(larger))

    core = Core(fresh, cycled, _sorted(gates_w, gates_s), _sorted(*zip(*entry_points)), death)
    rises = measure.pulses(time, waves["v(xtdc.head)"], level, run_at)[:, 0]
    core.loop = float(rises[1] - rises[0])
    core.passes = passes
    return core


def characterise(header, netlist, folder, vdd, circulated=5.0, singles=(10.0,), name="characterisation"):
    folder = Path(folder)
    ngspice.run(characterisation_deck(header, netlist, vdd, circulated, singles), folder, name)
    return read_characterisation(folder / "characterisation.txt", vdd, circulated, singles)


def dnl(core, lowest=1e-9, highest=10e-9, step=0.2e-12):
    """Bin width of each code against the mean, over the codes whose bins lie inside the range."""
    widths = np.arange(lowest, highest + step / 2, step)
    codes = core.convert(widths)
    if np.any(np.diff(codes) < 0):
        raise RuntimeError("the model's code falls as the width rises")
    change = np.nonzero(np.diff(codes))[0]
    edges = 0.5 * (widths[change] + widths[change + 1])
    after = codes[change + 1]
    inside = np.arange(codes[0] + 1, codes[-1])
    lower = edges[np.searchsorted(after, inside, "left")]
    upper = edges[np.searchsorted(after, inside + 1, "left")]
    bins = upper - lower
    lsb = (upper[-1] - lower[0]) / inside.size
    return {
        "codes": [int(c) for c in inside],
        "dnl_lsb": [float(x) for x in bins / lsb - 1],
        "from_ns": [float(x) * 1e9 for x in lower],
        "lsb_ps": float(lsb * 1e12),
    }


def transitions(core, lowest, highest, step=0.5e-12):
    """Input widths at which the code steps up, with the code after each step."""
    widths = np.arange(lowest, highest + step / 2, step)
    codes = core.convert(widths)
    if np.any(np.diff(codes) < 0):
        raise RuntimeError("the model's code falls as the width rises")
    change = np.nonzero(np.diff(codes))[0]
    return 0.5 * (widths[change] + widths[change + 1]), codes[change + 1], codes[0]


class Transfer:
    """Code against input width as a continuous function, whose integer part is the code.

    Between the widths W_n and W_n+1 at which the code steps to n and n+1 the code
    reads n + (W - W_n)/(W_n+1 - W_n), which lets two temperatures be interpolated.
    """

    def __init__(self, core, lowest, highest):
        self.steps, self.after, self.first = transitions(core, lowest, highest)
        levels = [self.first]
        widths = [lowest]
        for width, code in zip(self.steps, self.after):
            for level in range(int(levels[-1]) + 1, int(code) + 1):
                widths.append(width)
                levels.append(level)
        self.widths = np.array(widths)
        self.levels = np.array(levels, float)
        if np.any(np.diff(self.widths) < 0):
            raise RuntimeError("transfer widths out of order")
        # a level reached in one step with others has no width of its own
        keep = np.concatenate([np.diff(self.widths) > 0, [True]])
        self.widths, self.levels = self.widths[keep], self.levels[keep]

    def __call__(self, width):
        return np.interp(width, self.widths, self.levels)
