"""The benches: each builds ngspice decks (several DUT copies per deck) and reads its figures back.

All times in seconds and capacitances in farads inside this module; the results are converted to
Liberty units (ns, pF, pJ, pW) by core.py.
"""
from __future__ import annotations

import math
import random
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import Wave, crossings, first_crossing, integral, polyline, ramp_time, value_at
from .ngspice import MAX_STEP, Deck, Source, run_deck, subckt_ports
from .spec import CellSpec, CharacterizationError, Corner

NS, PF = 1e-9, 1e-12
T0 = 0.1 * NS                      # first stimulus activity
# Windows are scaled by the corner so slow-corner events settle too; every window is also checked.
CORNER_SCALE = {"mos_tt": 1.0, "mos_ss": 1.7, "mos_ff": 0.8}
SETTLE_RAIL = 0.03                 # Q must be within 3 % of a rail when a window ends

# Fixed conditions of the scalar benches (stated in the results' notes)
FAST_SLEW = 0.05 * NS              # data edges of the NLDM benches, toggle/energy/function benches
CONSTRAINT_LOAD = 0.0234 * PF      # Q load of the setup/hold bisections (kit index_2[1])
TOGGLE_LOAD = 0.0234 * PF
ENERGY_LOAD = 0.001 * PF           # ~unloaded Q in the clock-energy bench (kit index_2[0])
ENERGY_FREQ = 100e6
ENERGY_ACTIVITY = 0.25
ENERGY_OPPORTUNITIES = 32          # capture opportunities measured (after warm-up cycles)
CAP_SLEW = 0.3294 * NS             # clock slew of the clock-pin capacitance (kit index_1[3])
PUSH_OUT = 0.10                    # setup/hold criterion: CK->Q (latch setup: D->Q) within 10 %
GLITCH = 0.10                      # latch hold: Q stays within 10 % of VDD of its held level
RESOLUTION = 1e-12                 # setup/hold bisection stops at 1 ps
TRIES_PER_DECK = 16                # setup/hold tries run one after another in one ngspice run
TOGGLE_PROBES = 2                  # toggle-rate periods probed per round (fixed: results must not
                                   # depend on the number of jobs)
TOGGLE_RESOLUTION = 0.01           # toggle-rate search stops at 1 % of the period
TOGGLE_BITS = 32
LEAK_QUIET = 10000 * NS             # leakage: quiet time after the state is set ...
LEAK_AVERAGE = 1000 * NS            # ... of which the end is averaged
# A dynamic cell's floating nodes decay within microseconds at 125 C and then draw crowbar
# current: its leakage is taken within its hold time.
LEAK_QUIET_DYNAMIC = 2000 * NS
WAVE_TOLERANCE = 0.005             # waveform kept for the datasheet: within 0.5 % of VDD


@dataclass
class Event:
    pin: str              # "ck" | "d"
    value: int
    t50: float
    slew: float
    start: float          # the window of this event: from its ramp start ...
    end: float = 0.0      # ... to the ramp start of the next one
    tag: tuple | None = None


class Schedule:
    """Clock and data stimulus of one DUT copy, built event by event; each event has a window."""

    def __init__(self, vdd: float, ck0: int, d0: int, t0: float = T0):
        self.vdd = vdd
        self.t = t0
        self.ck = Wave(vdd, ck0)
        self.d = Wave(vdd, d0)
        self.events: list[Event] = []

    def _add(self, wave: Wave, pin: str, value: int, slew: float, hold: float, tag) -> Event:
        ramp = ramp_time(slew)
        ev = Event(pin, value, self.t + ramp / 2, slew, self.t, tag=tag)
        wave.set(ev.t50, value, slew)
        self.t += ramp + hold
        ev.end = self.t
        self.events.append(ev)
        return ev

    def clock(self, value, slew, hold, tag=None) -> Event:
        return self._add(self.ck, "ck", value, slew, hold, tag)

    def data(self, value, slew, hold, tag=None) -> Event:
        return self._add(self.d, "d", value, slew, hold, tag)

    def wait(self, dt: float):
        self.t += dt


class Sim:
    """One cell at one corner: ports, run folder, the process pool and deck building."""

    def __init__(self, spec: CellSpec, corner: Corner, rundir: Path, pool: ThreadPoolExecutor):
        self.spec, self.corner, self.rundir, self.pool = spec, corner, rundir, pool
        self.cpu: dict[str, float] = {}
        self.runs: dict[str, int] = {}
        self.lock = threading.Lock()
        self.vdd = corner.vdd
        self.scale = CORNER_SCALE.get(corner.lib_section, 1.5)
        self.ports = subckt_ports(spec.netlist, spec.subckt)
        upper = [p.upper() for p in self.ports]
        needed = [spec.clock, spec.data, spec.output, "VDD", "VSS", *spec.ties]
        missing = [p for p in needed if p.upper() not in upper]
        if missing:
            raise CharacterizationError(
                f"{spec.name}: pins {missing} not on the .subckt {spec.subckt} line of {spec.netlist} "
                f"(ports {self.ports})")

    # windows
    def settle(self, load: float) -> float:
        """Time after an input ramp for Q to settle into `load`."""
        return self.scale * (0.6 * NS + 12 * NS / PF * load)

    def settle_internal(self) -> float:
        return self.scale * 0.4 * NS

    def what(self, point: str) -> str:
        return f"cell {self.spec.name}, corner {self.corner.name}, {point}"

    # decks
    def add_copy(self, deck: Deck, k: int, sched: Schedule, load: float, currents=("vdd",)):
        spec = self.spec
        nodes = []
        for port in self.ports:
            p = port.upper()
            if p == spec.clock.upper():
                nodes.append(f"ck{k}")
            elif p == spec.data.upper():
                nodes.append(f"d{k}")
            elif p == spec.output.upper():
                nodes.append(f"q{k}")
            elif p == "VDD":
                nodes.append(f"vdd{k}")
            elif p == "VSS":
                nodes.append("0")
            elif p in {t.upper() for t in spec.ties}:
                level = next(v for t, v in spec.ties.items() if t.upper() == p)
                nodes.append(f"vdd{k}" if level == "VDD" else "0")
            else:                                 # unused outputs (e.g. Q_N) stay unloaded
                nodes.append(f"nc{k}_{port}")
        for name, node, wave in ((f"vck{k}", f"ck{k}", sched.ck), (f"vd{k}", f"d{k}", sched.d)):
            if wave.edges:
                deck.sources.append(Source(name, node, pwl=wave.pwl()))
            else:
                deck.sources.append(Source(name, node, dc=wave.start * self.vdd))
        deck.sources.append(Source(f"vvdd{k}", f"vdd{k}", dc=self.vdd))
        deck.duts.append((f"x{k}", nodes))
        deck.caps.append((f"cl{k}", f"q{k}", load))
        deck.saves.append(f"v(q{k})")
        for c in currents:
            deck.saves.append(f"v{c}{k}#branch")
        deck.tstop = max(deck.tstop, sched.t)

    def submit(self, deck: Deck, point: str) -> Future:
        return self.pool.submit(self._run, deck, point)

    def _run(self, deck: Deck, point: str):
        data = run_deck(deck, self.corner, self.spec.netlist, self.spec.subckt, self.rundir, self.what(point))
        bench = deck.title.split()[0]
        with self.lock:                       # CPU seconds of ngspice per bench, for the run-time report
            self.cpu[bench] = self.cpu.get(bench, 0.0) + data.cpu_s
            self.runs[bench] = self.runs.get(bench, 0) + 1
        return data

    # helpers on results
    def q(self, data, k):
        return data["time"], data[f"q{k}"]

    def supply_charge(self, data, k, t0, t1) -> float:
        """Charge drawn from copy k's VDD source over [t0, t1] (ngspice branch current is negative
        when a source delivers)."""
        return -integral(data["time"], data[f"vvdd{k}#branch"], t0, t1)

    def check_level(self, data, k, time, level: int, point: str, tol=SETTLE_RAIL):
        t, q = self.q(data, k)
        v = value_at(t, q, time)
        if abs(v - level * self.vdd) > tol * self.vdd:
            raise CharacterizationError(
                f"{self.what(point)}: Q = {v:.3f} V at {time / NS:.3f} ns, expected {level} "
                f"(window too short, wrong function or no convergence to a state)")


# --- NLDM: clock-to-Q (and latch D-to-Q) delay and transition over slew x load ----------------

def nldm_schedule(sim: Sim, slew: float, load: float) -> Schedule:
    """Stimulus of one NLDM copy; tagged events are measured: (timing_type, Q direction)."""
    kind = sim.spec.kind
    s = Schedule(sim.vdd, 0, 0)
    q_move, idle, fs = sim.settle(load), sim.settle_internal(), FAST_SLEW
    if kind == "dff":
        s.clock(1, slew, q_move)                       # init: Q = 0
        s.clock(0, slew, idle)
        s.data(1, fs, idle)
        s.clock(1, slew, q_move, ("rising_edge", "rise"))
        s.clock(0, slew, idle)
        s.data(0, fs, idle)
        s.clock(1, slew, q_move, ("rising_edge", "fall"))
    elif kind == "latch":
        s.clock(1, slew, q_move)                       # transparent with D = 0: Q = 0
        s.clock(0, slew, idle)
        s.data(1, fs, idle)
        s.clock(1, slew, q_move, ("rising_edge", "rise"))
        s.clock(0, slew, idle)
        s.data(0, fs, idle)
        s.clock(1, slew, q_move, ("rising_edge", "fall"))
        s.data(1, slew, q_move, ("combinational", "rise"))
        s.data(0, slew, q_move, ("combinational", "fall"))
        s.clock(0, slew, idle)
    else:                                              # detff: both edges capture
        s.clock(1, slew, q_move)                       # init: Q = 0
        s.data(1, fs, idle)
        s.clock(0, slew, q_move, ("falling_edge", "rise"))
        s.data(0, fs, idle)
        s.clock(1, slew, q_move, ("rising_edge", "fall"))
        s.clock(0, slew, idle)
        s.data(1, fs, idle)
        s.clock(1, slew, q_move, ("rising_edge", "rise"))
        s.data(0, fs, idle)
        s.clock(0, slew, q_move, ("falling_edge", "fall"))
    return s


def measure_event(sim: Sim, data, k, ev: Event, point: str):
    """(delay, transition) of Q for a tagged event, checking the start and end levels."""
    qdir = ev.tag[1]
    start_level, end_level = (0, 1) if qdir == "rise" else (1, 0)
    sim.check_level(data, k, ev.start, start_level, point + " (before)")
    sim.check_level(data, k, ev.end, end_level, point + " (after)")
    t, q = sim.q(data, k)
    v = sim.vdd
    t50 = first_crossing(t, q, 0.5 * v, qdir, ev.start, ev.end)
    lo, hi = (0.2 * v, 0.8 * v)
    if qdir == "rise":
        ta = first_crossing(t, q, lo, "rise", ev.start, ev.end)
        tb = first_crossing(t, q, hi, "rise", ta or ev.start, ev.end)
    else:
        ta = first_crossing(t, q, hi, "fall", ev.start, ev.end)
        tb = first_crossing(t, q, lo, "fall", ta or ev.start, ev.end)
    if None in (t50, ta, tb):
        raise CharacterizationError(f"{sim.what(point)}: Q did not {qdir} cleanly")
    return t50 - ev.t50, tb - ta


def nldm(sim: Sim, slews, loads) -> list:
    """One deck per slew. All copies follow the same stimulus (so ngspice's time points are
    shared): one copy per load, one copy with D held low (Q static) for the clock-pin energy and
    capacitance, and in the CAP_SLEW deck two copies whose D toggles with the clock held low / high
    for the data-pin capacitance. Returns [(future, interpret)]; interpret gives a dict with
    'arcs': {(timing_type, qdir): ([delay per load], [transition per load])}, 'clock_energy':
    (rise, fall) J, 'clock_cap': (rise, fall) F, and in the CAP_SLEW deck 'data_cap'."""
    jobs = []
    cap_index = min(range(len(slews)), key=lambda i: abs(slews[i] - CAP_SLEW))
    for i, slew in enumerate(slews):
        deck = Deck(title=f"NLDM {sim.spec.name} slew {slew / NS:g} ns", tstop=0.0)
        sched = nldm_schedule(sim, slew, max(loads))
        for j, load in enumerate(loads):
            sim.add_copy(deck, j, sched, load, currents=())
        k_static = len(loads)
        static = Schedule(sim.vdd, 0, 0)
        static.ck, static.t = sched.ck, sched.t
        sim.add_copy(deck, k_static, static, 0.0, currents=("vdd", "ck"))
        d_copies = []
        if i == cap_index:
            for level in (0, 1):
                held = Schedule(sim.vdd, level, 0)
                held.d, held.t = sched.d, sched.t
                sim.add_copy(deck, k_static + 1 + level, held, 0.0, currents=("d",))
                d_copies.append(k_static + 1 + level)

        def interpret(fut, i=i, slew=slew, sched=sched, k_static=k_static, d_copies=d_copies):
            data = fut.result()
            t = data["time"]
            v = sim.vdd
            out = {"arcs": {}}
            for j, load in enumerate(loads):
                for ev in sched.events:
                    if ev.tag is None:
                        continue
                    point = f"{ev.tag[0]} Q {ev.tag[1]} at slew {slew / NS:g} ns, load {load / PF:g} pF"
                    d, tr = measure_event(sim, data, j, ev, point)
                    row = out["arcs"].setdefault(ev.tag, ([None] * len(loads), [None] * len(loads)))
                    row[0][j], row[1][j] = d, tr
            # clock pin, Q static: every clock event but the first (initialisation)
            clock_events = [ev for ev in sched.events if ev.pin == "ck"][1:]
            energy = {0: [], 1: []}
            cap = {0: [], 1: []}
            ick = data[f"vck{k_static}#branch"]
            for ev in clock_events:
                energy[ev.value].append(v * sim.supply_charge(data, k_static, ev.start, ev.end))
                cap[ev.value].append(abs(integral(t, ick, ev.start, ev.end)) / v)
            sim.check_level(data, k_static, sched.t, 0, f"clock-pin energy copy at slew {slew / NS:g} ns")
            out["clock_energy"] = (float(np.mean(energy[1])), float(np.mean(energy[0])))
            out["clock_cap"] = (float(np.mean(cap[1])), float(np.mean(cap[0])))
            if i == 0:                         # the datasheet's picture: fastest slew, load index 1
                j = min(1, len(loads) - 1)
                tol = WAVE_TOLERANCE * v
                ck_t, ck_v = zip(*sched.ck.pwl())
                d_t, d_v = zip(*sched.d.pwl())
                out["waveform"] = {
                    "conditions": f"slew {slew / NS:g} ns, Q load {loads[j] / PF:g} pF",
                    "signals": [[sim.spec.clock, polyline(ck_t, ck_v, tol)], [sim.spec.data, polyline(d_t, d_v, tol)],
                                [sim.spec.output, polyline(t, data[f"q{j}"], tol)]]}
            if d_copies:
                d_events = [ev for ev in sched.events if ev.pin == "d"]
                first = {ev.value: ev for ev in reversed(d_events)}      # first rise, first fall
                out["data_cap"] = [
                    tuple(abs(integral(t, data[f"vd{k}#branch"], first[val].start, first[val].end)) / v
                          for val in (1, 0))
                    for k in d_copies]
            return out

        fut = sim.submit(deck, f"NLDM slew {slew / NS:g} ns (loads {[round(l / PF, 4) for l in loads]} pF)")
        jobs.append((fut, interpret))
    return jobs


# --- leakage per state ------------------------------------------------------------------------

def leakage_states(kind: str):
    """(clock, data, q) states that exist for the kind."""
    states = []
    for c in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                if kind == "latch" and c == 1 and q != d:
                    continue                 # transparent: Q follows D
                states.append((c, d, q))
    return states


def leakage(sim: Sim):
    # gear integration: trapezoidal ringing would swamp pA currents; long steps once quiet
    quiet = LEAK_QUIET_DYNAMIC if sim.spec.dynamic else LEAK_QUIET
    deck = Deck(title=f"leakage {sim.spec.name}", tstop=0.0, max_step=quiet / 20, method="gear")
    idle, kind = sim.settle(0), sim.spec.kind
    copies = []
    for k, (c, d, q) in enumerate(leakage_states(kind)):
        fs = FAST_SLEW
        if kind == "detff":
            s = Schedule(sim.vdd, 1 - c, q)
            s.clock(c, fs, idle)               # captures q, ends at clock level c
        else:
            s = Schedule(sim.vdd, 0, q)
            s.clock(1, fs, idle)               # dff captures q; latch passes q
            if c == 0:
                s.clock(0, fs, idle)
        s.data(d, fs, idle)
        s.wait(quiet)                          # quiet: currents settle to leakage
        sim.add_copy(deck, k, s, 0.0)
        copies.append((k, (c, d, q), s))

    def interpret(fut):
        data = fut.result()
        t = data["time"]
        out = []
        for k, state, s in copies:
            try:
                sim.check_level(data, k, s.t, state[2], f"leakage state clock={state[0]} D={state[1]} Q={state[2]}")
            except CharacterizationError:
                if not sim.spec.dynamic:
                    raise
                continue    # a dynamic cell does not keep this state for LEAK_QUIET: not a static state
            i = -integral(t, data[f"vvdd{k}#branch"], s.t - LEAK_AVERAGE, s.t) / LEAK_AVERAGE
            out.append((state, sim.vdd * i))
        if not out:
            raise CharacterizationError(f"{sim.what('leakage')}: the cell keeps none of its states")
        return out

    return sim.submit(deck, "leakage states"), interpret


# --- pseudo-random data and the periodic benches (toggle rate, energy, function) -----------------

def prbs(n: int, seed: int = 1) -> list[int]:
    """A fixed pseudo-random bit sequence (PRBS7 LFSR x^7+x^6+1) from a non-zero seed."""
    state = (seed % 127) or 1
    bits = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def activity_bits(n: int, activity: float, seed: int) -> list[int]:
    """n data values toggling on exactly round(activity*n) of the n capture opportunities."""
    rng = random.Random(seed)
    toggles = set(rng.sample(range(n), round(activity * n)))
    bits, level = [], 0
    for i in range(n):
        if i in toggles:
            level ^= 1
        bits.append(level)
    return bits


@dataclass
class Periodic:
    """A clocked stimulus: `bits` are captured one per opportunity; `checks` are (time, expected Q)."""
    sched: Schedule
    checks: list = field(default_factory=list)
    first_cycle: float = 0.0                   # start of the first measured cycle
    cycles: int = 0
    period: float = 0.0
    rise_windows: list = field(default_factory=list)   # (start, end) of measured clock rises


def periodic(kind: str, vdd: float, period: float, bits: list[int], slew: float,
             warmup: int = 2, data_times=None, mid_bits=None) -> Periodic:
    """Clock of `period` with data `bits` applied one per capture opportunity.

    dff: D changes at the falling clock edge, captured at the next rising edge.
    latch: D changes in the middle of the opaque (low) phase, passes while GATE is high.
    detff: D changes midway between clock edges, captured at the next edge (rise or fall).
    Checks: Q just before the ramp of the next capture edge (latch: before GATE falls, Q = D, and
    before GATE rises, Q = the value latched). `data_times`: optional fractions (0..1) of the
    legal data window at which each bit is applied (random stimulus of check_function);
    `mid_bits` (latch only): D changes again in the first half of each transparent phase."""
    ramp = ramp_time(slew)
    s = Schedule(vdd, 0, 0, t0=0.0)
    p = Periodic(sched=s, period=period)
    half = period / 2
    t_first = T0 + ramp / 2 + half                # 50 % of the first rising clock edge
    n_warm = warmup
    # warm-up: capture zeros
    ops = [0] * n_warm + list(bits)
    if mid_bits is not None:
        mid_bits = [0] * n_warm + list(mid_bits)
    if kind == "detff":
        n_cycles = math.ceil(len(ops) / 2) + 1
    else:
        n_cycles = len(ops) + 1
    for c in range(n_cycles):
        s.ck.set(t_first + c * period, 1, slew)
        s.ck.set(t_first + c * period + half, 0, slew)
    p.first_cycle = t_first - ramp / 2 + n_warm // (2 if kind == "detff" else 1) * period
    p.cycles = len(bits) // (2 if kind == "detff" else 1)
    for c in range(n_warm // (2 if kind == "detff" else 1), n_cycles - 1):
        start = t_first + c * period - ramp / 2
        p.rise_windows.append((start, start + half))
    p.cycles = len(p.rise_windows)

    def frac(i):
        return 0.5 if data_times is None else data_times[i]

    for i, b in enumerate(ops):
        if kind == "dff":
            # data window: after the previous rising edge ramp, before the next rising ramp
            edge = t_first + i * period                       # capture edge of bit i
            m = max(ramp, period / 4)                  # keep random data clear of setup/hold
            lo, hi = edge - period + m, edge - m
            td = lo + (hi - lo) * frac(i) if data_times is not None else edge - half
            s.d.set(td, b, slew)
            p.checks.append((edge + period - ramp / 2 - 1e-12, b, "before next rising edge"))
        elif kind == "latch":
            open_ = t_first + i * period
            close = open_ + half
            m = max(ramp, half / 4)
            lo, hi = close - period + m, open_ - m                   # opaque phase before opening
            td = lo + (hi - lo) * frac(i) if data_times is not None else open_ - half / 2
            s.d.set(td, b, slew)
            if mid_bits is not None:          # a second change while transparent: Q follows it
                lo2, hi2 = open_ + m, close - m
                b = mid_bits[i]
                s.d.set(lo2 + (hi2 - lo2) * (0.5 if data_times is None else data_times[i]) / 2, b, slew)
            p.checks.append((close - ramp / 2 - 1e-12, b, "before GATE falls (transparent)"))
            p.checks.append((open_ + period - ramp / 2 - 1e-12, b, "before GATE rises (opaque)"))
        else:
            edge = t_first + i * half
            m = max(ramp, half / 4)
            lo, hi = edge - half + m, edge - m
            td = lo + (hi - lo) * frac(i) if data_times is not None else edge - half / 2
            s.d.set(td, b, slew)
            p.checks.append((edge + half - ramp / 2 - 1e-12, b,
                             "before next edge (captured at %s)" % ("rise" if i % 2 == 0 else "fall")))
    s.t = t_first + (n_cycles - 1) * period + half - ramp / 2
    # drop the warm-up checks
    per_bit = 2 if kind == "latch" else 1
    p.checks = p.checks[n_warm * per_bit:]
    return p


def toggle_probe(sim: Sim, period: float, bits) -> Future:
    # Q is only sampled far from the edges here: a max step of a fifth of the period is enough
    deck = Deck(title=f"toggle {sim.spec.name} period {period / NS:.4g} ns", tstop=0.0,
                max_step=max(MAX_STEP, period / 5))
    p = periodic(sim.spec.kind, sim.vdd, period, bits, FAST_SLEW)
    sim.add_copy(deck, 0, p.sched, TOGGLE_LOAD, currents=())
    fut = sim.submit(deck, f"toggle-rate probe at clock period {period / NS:.4g} ns")

    def passed() -> bool:
        data = fut.result()
        t, q = sim.q(data, 0)
        for time, bit, _ in p.checks:
            v = value_at(t, q, time)
            if (bit and v < 0.8 * sim.vdd) or (not bit and v > 0.2 * sim.vdd):
                return False
        return True

    return passed


def toggle_rate(sim: Sim) -> dict:
    """Smallest clock period (within 1 %) at which every check of a PRBS7 pattern is correct:
    geometric search with TOGGLE_PROBES probes per round in [0.2 ns, 2 ns * corner scale]; an end never
    probed is simulated at the end (the upper end is widened if it fails)."""
    bits = prbs(TOGGLE_BITS, seed=1)
    probes = TOGGLE_PROBES
    lo, hi = 0.2 * NS, 2 * NS * sim.scale                # lo should fail, hi must pass
    lower_bound = False
    while True:
        tried_lo = tried_hi = False
        while hi / lo > 1 + TOGGLE_RESOLUTION:
            ratio = (hi / lo) ** (1 / (probes + 1))
            periods = [lo * ratio ** (i + 1) for i in range(probes)]
            ok = [r() for r in [toggle_probe(sim, per, bits) for per in periods]]
            passing = [per for per, good in zip(periods, ok) if good]
            if passing:
                hi, tried_hi = min(passing), True
            failing = [per for per, good in zip(periods, ok) if not good and per < hi]
            if failing:
                lo, tried_lo = max(failing), True
        if not tried_hi and not toggle_probe(sim, hi, bits)():
            if hi > 16 * NS:
                raise CharacterizationError(f"{sim.what('toggle rate')}: fails even at a {hi / NS:g} ns clock period")
            lo, hi = hi, 4 * hi
            continue
        if not tried_lo and toggle_probe(sim, lo, bits)():
            hi, lower_bound = lo, True                     # faster than this bench drives
        break
    f_clk = 1 / hi
    return {"period_ns": hi / NS, "clock_mhz": f_clk / 1e6,
            "data_mbps": f_clk / 1e6 * (2 if sim.spec.kind == "detff" else 1),
            "resolution": TOGGLE_RESOLUTION, "slew_ns": FAST_SLEW / NS, "load_pf": TOGGLE_LOAD / PF,
            "bits": TOGGLE_BITS, "lower_bound": lower_bound}


def energy(sim: Sim):
    """Clock-pin energy at 25 % data activity: per clock cycle from VDD, and delivered by the clock
    source on its rising edges, at ENERGY_FREQ (detff also at ENERGY_FREQ / 2, same data rate as a
    single-edge flop at ENERGY_FREQ); and with the data idle (0 %)."""
    kind = sim.spec.kind
    cases = [("25pct", ENERGY_FREQ, ENERGY_ACTIVITY), ("idle", ENERGY_FREQ, 0.0)]
    if kind == "detff":
        cases.append(("25pct_half_clock", ENERGY_FREQ / 2, ENERGY_ACTIVITY))
    deck = Deck(title=f"energy {sim.spec.name}", tstop=0.0)
    copies = []
    for k, (name, f, act) in enumerate(cases):
        bits = activity_bits(ENERGY_OPPORTUNITIES, act, seed=7)
        p = periodic(kind, sim.vdd, 1 / f, bits, FAST_SLEW)
        sim.add_copy(deck, k, p.sched, ENERGY_LOAD, currents=("vdd", "ck"))
        copies.append((k, name, f, act, p))

    def interpret(fut):
        data = fut.result()
        t = data["time"]
        out = {}
        for k, name, f, act, p in copies:
            for time, bit, what in p.checks:
                v = value_at(t, data[f"q{k}"], time)
                if abs(v - bit * sim.vdd) > 0.2 * sim.vdd:
                    raise CharacterizationError(f"{sim.what('energy bench ' + name)}: Q wrong {what} at {time / NS:.2f} ns")
            t0, t1 = p.first_cycle, p.first_cycle + p.cycles / f
            e_vdd = sim.vdd * sim.supply_charge(data, k, t0, t1) / p.cycles
            ick = -data[f"vck{k}#branch"]             # current delivered into the clock pin
            # net charge into the clock pin from each rising ramp start to the falling ramp start:
            # what a clock driver draws from its supply (it returns nothing on the fall)
            q_ck = sum(integral(t, ick, a, b) for a, b in p.rise_windows) / p.cycles
            e_ck = sim.vdd * q_ck
            out[name] = {"clock_mhz": f / 1e6, "data_activity": act,
                         "data_mbps": f / 1e6 * (2 if kind == "detff" else 1),
                         "cycles": p.cycles,
                         "vdd_fj_per_cycle": e_vdd * 1e15, "clock_source_fj_per_cycle": e_ck * 1e15,
                         "vdd_uw": e_vdd * f * 1e6, "clock_source_uw": e_ck * f * 1e6,
                         "total_uw": (e_vdd + e_ck) * f * 1e6}
        return out

    return sim.submit(deck, "clock energy at 25 % data activity"), interpret


# --- setup and hold: bisection on the data offset, many searches per deck ----------------------

@dataclass
class ConstraintSearch:
    """One setup or hold value: data transition `ddir` near the clock `edge` (the capturing edge;
    a latch's closing edge), at data slew `dslew` and clock slew `cslew`.

    x = t50(D) - t50(clock edge). Setup: x <= boundary passes; hold: x >= boundary passes.
    Criterion (flops): Q takes the captured value, crosses 50 % once, and CK->Q is at most 10 %
    longer than with the data far from the edge. Latch setup: D->Q at most 10 % longer than in the
    middle of the transparent phase and Q ends at D; latch hold: Q stays within 10 % of VDD of the
    latched value."""
    edge: str
    check: str
    ddir: str
    dslew: float
    cslew: float
    passing: float = 0.0
    failing: float = 0.0
    ref: float | None = None
    half_width: float = 0.0
    tried_pass: bool = False
    tried_fail: bool = False
    widened: int = 0

    g_pass: float | None = None
    g_fail: float | None = None
    kept: str | None = None

    def next_try(self) -> float:
        """Illinois false position on g once both ends have a value, bisection before; never
        closer than a quarter resolution to an end."""
        a, b = self.passing, self.failing
        x = (a + b) / 2
        if self.g_pass is not None and self.g_fail is not None and self.g_fail > self.g_pass:
            x = a + (b - a) * (-self.g_pass) / (self.g_fail - self.g_pass)
        lo, hi = min(a, b) + RESOLUTION / 4, max(a, b) - RESOLUTION / 4
        return min(max(x, lo), hi)

    def record(self, x: float, ok: bool, g):
        if ok:
            self.passing, self.g_pass, self.tried_pass = x, g, True
            if self.kept == "fail" and self.g_fail is not None:
                self.g_fail /= 2                  # Illinois: the failing end stayed twice
            self.kept = "fail"
        else:
            self.failing, self.g_fail, self.tried_fail = x, g, True
            if self.kept == "pass" and self.g_pass is not None:
                self.g_pass /= 2
            self.kept = "pass"

    @property
    def label(self) -> str:
        return (f"{self.check} data {self.ddir} vs clock {self.edge}, data slew {self.dslew / NS:g} ns, "
                f"clock slew {self.cslew / NS:g} ns")

    @property
    def value(self) -> float:
        """Setup or hold time at the passing end of the bracket, s."""
        return -self.passing if self.check == "setup" else self.passing


@dataclass
class Try:
    cs: ConstraintSearch
    x: float
    t_edge: float = 0.0
    t_data: float = 0.0
    q_init: int = 0
    captured: int = 0
    t_end: float = 0.0


def _constraint_try(sim: Sim, s: Schedule, cs: ConstraintSearch, x: float) -> Try:
    """Append one try at offset x to the stimulus `s` (tries run one after another in one copy:
    each starts by bringing clock and data to its start levels and re-initialising Q)."""
    kind = sim.spec.kind
    rc, rd = ramp_time(cs.cslew), ramp_time(cs.dslew)
    S, Si = sim.settle(CONSTRAINT_LOAD), sim.settle_internal()
    xmin, xmax = -cs.half_width, cs.half_width
    final = 1 if cs.ddir == "rise" else 0
    tr = Try(cs, x)
    tr.captured = final if cs.check == "setup" else 1 - final
    if kind == "latch":
        # GATE opens with D = d0 (Q = d0); setup: D -> captured; hold: D stays, then -> final
        ck0, d0 = 0, (1 - tr.captured if cs.check == "setup" else tr.captured)
        tr.q_init = d0
    else:
        ck0 = 0 if (kind == "dff" or cs.edge == "fall") else 1
        d0 = tr.q_init = 1 - tr.captured
    # A defined history: D at d0 through at least two clock edges ending at ck0. Without it the
    # charge left on floating stack nodes by the previous try moved a DET setup time by 10 ps.
    fast = ramp_time(FAST_SLEW)
    s.d.set(s.t + fast / 2, d0, FAST_SLEW)
    s.t += fast + Si
    level, toggles = s.ck.level_at(s.t), 0
    while toggles < 2 or level != ck0:
        level, toggles = 1 - level, toggles + 1
        s.ck.set(s.t + fast / 2, level, FAST_SLEW)
        s.t += fast + S
    t_init = s.t + rc / 2
    s.ck.set(t_init, 1 - ck0, cs.cslew)                   # latch: opens; flops: capture q_init
    a = t_init + rc / 2 + S
    if kind == "latch":
        tr.t_edge = a + rd / 2 - xmin
        s.ck.set(tr.t_edge, 0, cs.cslew)
        s.d.set(tr.t_edge + x, final if cs.check == "hold" else tr.captured, cs.dslew)
    else:
        b = a
        if kind == "dff":
            s.ck.set(a + rc / 2, 0, cs.cslew)
        if cs.check == "hold":
            s.d.set(a + rd / 2, tr.captured, cs.dslew)      # long before the edge
            b = a + rd + Si
        tr.t_edge = b + rd / 2 - xmin
        if kind == "dff":
            tr.t_edge = max(tr.t_edge, a + 1.5 * rc + Si)
        s.ck.set(tr.t_edge, 1 if kind == "dff" else ck0, cs.cslew)
        s.d.set(tr.t_edge + x, tr.captured if cs.check == "setup" else final, cs.dslew)
    tr.t_data = tr.t_edge + x
    s.t = tr.t_end = tr.t_edge + max(xmax + rd / 2, rc / 2) + S
    return tr


def _constraint_judge(sim: Sim, tr: Try, data, k=0):
    """(passed, g) of one try; g < 0 passes and is continuous near the boundary (None when Q is
    functionally wrong): push-out delay / ref - (1 + PUSH_OUT), latch hold: glitch / VDD - GLITCH."""
    cs = tr.cs
    t, q = sim.q(data, k)
    v = sim.vdd
    t_from = tr.t_edge - ramp_time(cs.cslew) / 2
    latch = sim.spec.kind == "latch"
    before = value_at(t, q, min(t_from, tr.t_data - ramp_time(cs.dslew) / 2) if latch else t_from)
    if abs(before - tr.q_init * v) > 0.1 * v:
        raise CharacterizationError(f"{sim.what(cs.label)}: Q not initialised to {tr.q_init} before the edge")
    if latch and cs.check == "hold":
        inside = (t >= t_from) & (t <= tr.t_end)
        g = float(np.max(np.abs(q[inside] - tr.captured * v))) / v - GLITCH
        return g <= 0, g
    if abs(value_at(t, q, tr.t_end) - tr.captured * v) > 0.1 * v:
        return False, None
    qdir = "rise" if tr.captured else "fall"
    xs = crossings(t, q, 0.5 * v, min(tr.t_data, t_from) if latch else t_from, tr.t_end)
    if len(xs) != 1 or xs[0][1] != qdir:
        return False, None
    delay = xs[0][0] - (tr.t_data if latch else tr.t_edge)
    g = delay / cs.ref - (1 + PUSH_OUT)
    return g <= 0, g


def constraint_searches(sim: Sim, searches: list, ref_of) -> list:
    """Bisect every search to RESOLUTION; decks hold many tries (grouped by slews).

    ref_of(search) gives the reference delay (CK->Q, latch: D->Q, at CONSTRAINT_LOAD) from the
    NLDM tables. The bracket is x in +-(0.3 ns * corner scale + (clock ramp + data ramp) / 4)
    around the clock edge; an end the bisection never tried is simulated at the end, and a bracket
    that holds no boundary is widened (twice at most) before giving up with an error."""

    def evaluate(tries):
        """tries: [(search, x)] -> ([(passed, g)], tries in run order). The tries run one after
        another in a single DUT copy per deck (batching copies side by side would make every copy
        take the time points of all the others), TRIES_PER_DECK per deck: a fixed grouping, so
        the numbers do not depend on the number of parallel jobs."""
        tries = sorted(tries, key=lambda tx: (tx[0].cslew, tx[0].dslew, tx[0].edge, tx[0].check, tx[0].ddir))
        size = TRIES_PER_DECK
        pending = []
        for start in range(0, len(tries), size):
            chunk = tries[start:start + size]
            sched = Schedule(sim.vdd, 0, 0)
            runs = [_constraint_try(sim, sched, cs, x) for cs, x in chunk]
            deck = Deck(title=f"setup/hold {sim.spec.name}", tstop=0.0)
            sim.add_copy(deck, 0, sched, CONSTRAINT_LOAD, currents=())
            point = "; ".join(f"{cs.label} at x={x / NS:.4f} ns" for cs, x in chunk[:3])
            point += f" ... ({len(chunk)} tries)" if len(chunk) > 3 else ""
            pending.append((sim.submit(deck, point), runs))
        out = []
        for fut, runs in pending:
            data = fut.result()
            out.extend(_constraint_judge(sim, tr, data) for tr in runs)
        return out, tries

    def bracket(cs, widen):
        rc, rd = ramp_time(cs.cslew), ramp_time(cs.dslew)
        cs.half_width = (0.3 * NS * sim.scale + (rc + rd) / 4) * 2 ** widen
        lo, hi = -cs.half_width, cs.half_width
        cs.passing, cs.failing = (lo, hi) if cs.check == "setup" else (hi, lo)
        cs.g_pass = cs.g_fail = None
        cs.kept = None
        cs.tried_pass = cs.tried_fail = False
        cs.widened = widen

    for cs in searches:
        cs.ref = ref_of(cs)
        bracket(cs, 0)
    while True:
        active = [cs for cs in searches if abs(cs.passing - cs.failing) > RESOLUTION]
        if active:
            results, tries = evaluate([(cs, cs.next_try()) for cs in active])
            for (cs, x), (ok, g) in zip(tries, results):
                cs.record(x, ok, g)
            continue
        # converged: an end never tried must be confirmed
        ends = [(cs, -cs.half_width if cs.check == "setup" else cs.half_width, True)
                for cs in searches if not cs.tried_pass]
        ends += [(cs, cs.half_width if cs.check == "setup" else -cs.half_width, False)
                 for cs in searches if not cs.tried_fail]
        if not ends:
            break
        results, tries = evaluate([(cs, x) for cs, x, _ in ends])
        expect = {(id(cs), x): should for cs, x, should in ends}
        for (cs, x), (ok, _) in zip(tries, results):
            should_pass = expect[(id(cs), x)]
            if ok == should_pass:
                if should_pass:
                    cs.tried_pass = True
                else:
                    cs.tried_fail = True
                continue
            if cs.widened >= 2:
                raise CharacterizationError(
                    f"{sim.what(cs.label)}: no setup/hold boundary within {cs.half_width / NS:.2f} ns of "
                    f"the clock edge (x={x / NS:.3f} ns {'fails' if should_pass else 'passes'})")
            bracket(cs, cs.widened + 1)
    return searches
