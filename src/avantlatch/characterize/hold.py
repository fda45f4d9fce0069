"""Clock-stop benches: does the cell keep its state while the clock stands still?

static_hold(): a 1 and a 0 written, the clock stopped low and high for `stop`, Q (and named internal
nodes) recorded at the end of each stop, and Q checked again at the next clock edges.
longest_hold(): the longest stop at one clock level that the cell survives (log-scale bisection),
from which a dynamic flop's lowest clock frequency follows (lowest_clock_frequency()).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import benches as B
from .core import _corner, default_jobs
from .measure import ramp_time, value_at
from .ngspice import Deck, check_kit, prepare_rundir
from .spec import CellSpec, CharacterizationError

NS = B.NS
HOLD_TOLERANCE = 0.10        # Q within 10 % of VDD of its rail
HOLD_LOAD = B.TOGGLE_LOAD    # Q load, pF as elsewhere (0.0234 pF)
HOLD_RESOLUTION = 1.05       # longest_hold: the bracket ends differ by at most 5 %
HOLD_PROBES = 3              # stops probed per bisection round (fixed: results do not depend on jobs)
STEPS_PER_STOP = 50          # max time step during a stop: stop / 50
LEVELS = ("low", "high")


@dataclass
class HoldCase:
    value: int                 # the value written before the stop
    level: str                 # clock level during the stop: "low" | "high"
    stop: float                # s
    data_during_stop: int      # D is flipped during an opaque stop, so leakage pulls towards it
    q_end: float               # V, Q at the end of the stop
    q_before_edge: float       # V, Q just before the first clock edge after the stop that may launch
    q_after_capture: float     # V, Q after the next capture edge has settled
    expected_after: int        # what Q must be after that capture edge
    nodes: dict = field(default_factory=dict)   # internal node -> V at the end of the stop
    passed: bool = False
    reason: str = ""


@dataclass
class HoldResult:
    cell: str
    corner: str
    stop: float
    vdd: float
    tolerance: float
    cases: list

    @property
    def passed(self) -> bool:
        return all(c.passed for c in self.cases)

    def to_json(self) -> dict:
        return {**asdict(self), "passed": self.passed}


def _opaque(kind: str, level: str) -> bool:
    """A latch is transparent while its gate is high; flops hold at both levels."""
    return not (kind == "latch" and level == "high")


def _hold_schedule(sim: B.Sim, value: int, level: str, stop: float):
    """Stimulus of one case: write `value`, stop the clock at `level` for `stop` (from the end of one
    clock ramp to the start of the next), then run the clock on to the next capture edge.
    Returns (schedule, checks) with the check times and expected values."""
    spec, vdd = sim.spec, sim.vdd
    fs, fast = B.FAST_SLEW, ramp_time(B.FAST_SLEW)
    S, Si = sim.settle(HOLD_LOAD), sim.settle_internal()
    stop_level = 1 if level == "high" else 0
    s = B.Schedule(vdd, 0, value)
    s.wait(Si)
    toggles, ck = 0, 0
    while toggles < 3 or ck != stop_level:         # at least one capture of `value` at either kind
        ck, toggles = 1 - ck, toggles + 1
        s.clock(ck, fs, S)
    s.t -= S                                       # the stop starts where the last ramp ends
    t_start = s.t
    flip = _opaque(spec.kind, level)
    d_stop = 1 - value if flip else value
    if flip:                                       # D moves during the stop: leakage pulls towards it
        if stop < S + fast + Si:
            raise ValueError(f"{spec.name}: a stop of {stop:.3g} s is shorter than the settling "
                             f"time around the data change ({(S + fast + Si):.3g} s)")
        s.t = t_start + S                          # well after the last capture edge: no hold race
        s.data(d_stop, fs, 0.0)
    s.t = t_end = t_start + stop
    # after the stop: the clock runs on until the next capture edge has passed and Q settled
    before_edge = after = None
    while after is None:
        ck = 1 - ck
        edge = "rise" if ck else "fall"
        ev = s.clock(ck, fs, S)
        if before_edge is None and (edge in spec.launch_edges() or edge in spec.capture_edges()):
            before_edge = ev.start
        if edge in spec.capture_edges():
            after = ev.end
    expected = d_stop
    return s, {"t_start": t_start, "t_end": t_end, "before_edge": before_edge, "after": after,
               "expected_after": expected, "d_stop": d_stop}


def _submit_cases(sim: B.Sim, cases, stop: float, nodes):
    """One deck, one DUT copy per (value, level) case, submitted to the pool; returns a function
    that waits for it and judges every copy -> [HoldCase]."""
    deck = Deck(title=f"hold {sim.spec.name} stop {stop:.4g} s", tstop=0.0,
                max_step=max(B.MAX_STEP, stop / STEPS_PER_STOP), method="gear")
    plans = []
    for k, (value, level) in enumerate(cases):
        sched, checks = _hold_schedule(sim, value, level, stop)
        sim.add_copy(deck, k, sched, HOLD_LOAD, currents=())
        for node in nodes:
            deck.saves.append(f"v(x{k}.{node.lower()})")
        plans.append((k, value, level, checks))
    what = f"clock stop of {stop:.4g} s, cases {cases}"
    future = sim.submit(deck, what)
    return lambda: _judge(sim, future.result(), plans, nodes, stop, what)


def _judge(sim: B.Sim, data, plans, nodes, stop: float, what: str) -> list[HoldCase]:
    vdd, tol = sim.vdd, HOLD_TOLERANCE
    out = []
    for k, value, level, c in plans:
        t, q = sim.q(data, k)
        probes = {}
        for node in nodes:
            key = f"x{k}.{node.lower()}"
            if key not in data:
                raise CharacterizationError(
                    f"{sim.what(what)}: node {node} is not inside .subckt {sim.spec.subckt} of "
                    f"{sim.spec.netlist} (ngspice saved no {key})")
            probes[node] = round(value_at(t, data[key], c["t_end"]), 4)
        q_end = value_at(t, q, c["t_end"])
        q_before = value_at(t, q, c["before_edge"])
        q_after = value_at(t, q, c["after"])
        reasons = []
        if abs(q_end - value * vdd) > tol * vdd:
            reasons.append(f"Q = {q_end:.3f} V at the end of the stop, not within {tol:.0%} of {value}")
        if abs(q_before - value * vdd) > tol * vdd:
            reasons.append(f"Q = {q_before:.3f} V before the next clock edge, not {value}")
        if abs(q_after - c["expected_after"] * vdd) > tol * vdd:
            reasons.append(f"Q = {q_after:.3f} V after the next capture edge, not {c['expected_after']}")
        out.append(HoldCase(value=value, level=level, stop=stop, data_during_stop=c["d_stop"],
                            q_end=round(q_end, 4), q_before_edge=round(q_before, 4),
                            q_after_capture=round(q_after, 4), expected_after=c["expected_after"],
                            nodes=probes, passed=not reasons, reason="; ".join(reasons)))
    return out


def _sim(spec: CellSpec, corner, workdir: Path, pool) -> B.Sim:
    corner = _corner(corner)
    check_kit()
    rundir = prepare_rundir(Path(workdir) / spec.name / corner.name / "hold")
    return B.Sim(spec, corner, rundir, pool)


def static_hold(spec: CellSpec, corner="typ", workdir: Path = Path("build/char"), stop: float = 1e-6,
                nodes=(), jobs: int | None = None) -> HoldResult:
    """Write a 1 and a 0; stop the clock for `stop` seconds low and high (4 cases, one ngspice run).
    During a stop at a level where the cell is opaque, D flips to the other value (so leakage
    through the input path pulls the wrong way); a latch stopped while transparent keeps D.
    A case passes when Q is within 10 % of VDD of its rail at the end of the stop and just before
    the next clock edge that may change it, and Q is right after the next capture edge.
    `nodes`: subckt-internal node names of the DUT recorded at the end of each stop."""
    with ThreadPoolExecutor(max_workers=jobs or 1) as pool:
        sim = _sim(spec, corner, workdir, pool)
        cases = [(v, lv) for lv in LEVELS for v in (1, 0)]
        out = _submit_cases(sim, cases, stop, list(nodes))()
    return HoldResult(cell=spec.name, corner=sim.corner.name, stop=stop, vdd=sim.vdd, tolerance=HOLD_TOLERANCE,
                      cases=out)


def longest_hold(spec: CellSpec, corner="slow", workdir: Path = Path("build/char"), level: str = "low",
                 max_time: float = 1e-3, min_time: float = 10e-9, jobs: int | None = None) -> float:
    """Longest clock stop at `level` (s) after which Q is still correct for a written 1 and 0 (the
    static_hold criterion), found by bisection on a log scale between min_time and max_time to
    HOLD_RESOLUTION (the returned value passes, 5 % longer failed). A cell that holds for
    max_time returns max_time (read: at least max_time). A cell that fails at min_time raises."""
    if level not in LEVELS:
        raise ValueError(f"level {level!r} is not one of {LEVELS}")
    if not 0 < min_time < max_time:
        raise ValueError("need 0 < min_time < max_time")
    jobs = jobs or min(default_jobs(), HOLD_PROBES)
    cases = [(1, level), (0, level)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sim = _sim(spec, corner, workdir, pool)

        def probe(stops):
            judges = [_submit_cases(sim, cases, stop, []) for stop in stops]
            return [all(c.passed for c in judge()) for judge in judges]

        ok_lo, ok_hi = probe([min_time, max_time])
        if ok_hi:
            return max_time
        if not ok_lo:
            raise CharacterizationError(f"{sim.what(f'clock stopped {level}')}: Q is lost even after "
                                        f"{min_time:.3g} s")
        lo, hi = min_time, max_time                # lo passes, hi fails
        while hi / lo > HOLD_RESOLUTION:
            ratio = (hi / lo) ** (1 / (HOLD_PROBES + 1))
            stops = [lo * ratio ** (i + 1) for i in range(HOLD_PROBES)]
            for stop, ok in zip(stops, probe(stops)):
                if ok:
                    lo = max(lo, stop)
                elif stop < hi:
                    hi = stop
            if lo > hi:                            # a pass above a fail: not monotonic in the stop
                raise CharacterizationError(f"{sim.what(f'clock stopped {level}')}: passes at {lo:.3g} s "
                                            f"but fails at the shorter {hi:.3g} s")
        return lo


def lowest_clock_frequency(longest_low: float, longest_high: float) -> float:
    """Lowest clock frequency (Hz) of a dynamic cell at 50 % duty: half a period may not exceed the
    shorter of the two longest stops."""
    return 1 / (2 * min(longest_low, longest_high))
