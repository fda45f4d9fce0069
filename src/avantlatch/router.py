"""The channel router: a networkx graph over the row template's declared Metal1 and Metal2 tracks.

Nodes are the (column, track) points of the template's grid; Metal1 edges join grid neighbours,
and Metal2 edges are straight jumpers of two or more grid steps between two Via1s. Nothing is
drawn off the grid, and the grid keeps the rules by construction when nets respect three
neighbourhoods (template.py explains the sizes):

* Metal1: a node used by one net excludes other nets from the nodes left and right of it (the
  column pitch is less than a landing plus M1.b; the track pitch is not);
* Metal2: a node used by one net excludes other nets from its eight neighbours;
* Via1: no two vias, of any nets, on neighbouring nodes (V1.b).

Terminals are sets of Metal1 nodes: a diffusion column's contacts (all of them, fixed) or a gate's
possible poly-contact positions (the router picks one). Nets are routed one by one, each as a
Steiner tree; a net with no legal path is routed through others at a price and those are ripped up
and routed again. A net that cannot be connected is reported by name; nothing is returned for a
half-routed cell.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

import networkx as nx

from .kit import rule
from .template import TEMPLATE

M1, M2 = 1, 2


class RoutingError(RuntimeError):
    """Nets that could not be routed, by name."""

    def __init__(self, message: str, nets: list[str]):
        super().__init__(message)
        self.nets = nets

    def __reduce__(self):   # so that a worker process can hand it back
        return type(self), (str(self), self.nets)


@dataclass(frozen=True)
class Terminal:
    name: str                    # e.g. "MN1.d" or "MN2.g+MP2.g"
    nodes: frozenset             # Metal1 (column, track) positions
    fixed: bool                  # True: all nodes are the net's already (contacts); False: pick one


@dataclass
class RouteNet:
    name: str
    terminals: list[Terminal]


@dataclass
class NetRoute:
    m1_nodes: set = field(default_factory=set)
    m1_edges: set = field(default_factory=set)     # frozenset({(c,j),(c2,j2)})
    m2_nodes: set = field(default_factory=set)
    m2_edges: set = field(default_factory=set)
    vias: set = field(default_factory=set)
    chosen: dict = field(default_factory=dict)     # terminal name -> (c, j) picked among candidates
    extended: set = field(default_factory=set)     # outermost-track nodes whose landing reaches toward the rail


# Costs of one step, in units of a Metal1 column step.
# Metal1 runs along the rows and Metal2 across them (a Metal1 wire across the channel would
# shut the poly contacts beside it), but either may take the other direction at a price.
COST_M1_ALONG = 1.0
COST_M1_ACROSS = 4.0
COST_M2_ACROSS = 1.0
COST_M2_ALONG = 4.0
COST_VIA = 3.0
COST_OTHER_CANDIDATE = 3.0
COST_RIP = 40.0                # soft mode: passing another net, which will be ripped up
MAX_RIPUPS_PER_NET = 12
ATTEMPTS = 24


class Router:
    """Sequential maze routing with rip-up and reroute, under hard design-rule neighbourhoods.

    Each net is routed as a Steiner tree grown by Dijkstra from its first terminal to the nearest
    unconnected one. A net that finds no legal path is routed again allowing it to pass other
    nets at a high price; the nets it passes are ripped up and queued again. The whole run
    restarts with another net order (seeded, so results repeat) if rip-ups do not settle.
    Metal2 is used as straight jumpers of at least two grid steps between two vias, so a jumper
    always meets the Metal2 minimum area and its vias keep V1.b."""

    def __init__(self, ncols: int, ntracks: int, nets: list[RouteNet], fixed: dict | None = None,
                 pins=()):
        """``fixed``: (column, track) -> net for Metal1 nodes that belong to a net whatever the
        router does (contacts, rail straps). They and their Metal1 neighbours are closed to others.
        ``pins``: nets that are pins; each keeps one Metal1 node with no Metal2 in its access box
        (see _neighbourhoods), where a block router can drop a Via1 (pin access), no two pins'
        places in each other's 3 x 3 box (a Via1 on every pin at once)."""
        self.ncols, self.ntracks = ncols, ntracks
        self.pins = tuple(sorted(pins))
        self.m2_keepout: set = set()      # nodes kept free of Metal2 for the pins' vias
        self.pin_keepout: dict = {}        # pin -> its part of m2_keepout
        self.pin_blocked: dict = {}        # pin -> attempts it ended without a via place
        self.nets = nets
        self.fixed = dict(fixed or {})
        for net in nets:
            for term in net.terminals:
                for node in term.nodes:
                    if not (0 <= node[0] < ncols and 0 <= node[1] < ntracks):
                        raise ValueError(f"net {net.name}: terminal {term.name} off the grid at {node}")
                    if term.fixed:
                        owner = self.fixed.setdefault(node, net.name)
                        if owner != net.name:
                            raise RoutingError(f"terminal {term.name} of net {net.name} sits on net {owner}'s "
                                               f"contact at column {node[0]} track {node[1]}", [net.name, owner])
        self.graph = self._grid_graph()
        self._neighbourhoods()
        self.candidate_reach: dict = {}   # node -> nets with a poly-contact place on or beside it
        self.scarcity = {}                # net -> fewest places any of its gate terminals has
        for net in nets:
            self.scarcity[net.name] = min([len(t.nodes) for t in net.terminals if not t.fixed] or [99])
            for term in net.terminals:
                if not term.fixed:
                    for node in term.nodes:
                        for m in self.halo[node]:
                            self.candidate_reach.setdefault(m, set()).add(net.name)

    def _grid_graph(self) -> nx.Graph:
        """Two layers of the template's grid: Metal1 and Metal2 edges between grid neighbours,
        and a Via1 edge between the two layers at every grid node."""
        g = nx.Graph()
        for c, j in itertools.product(range(self.ncols), range(self.ntracks)):
            g.add_edge((M1, c, j), (M2, c, j), kind="via")
            if c + 1 < self.ncols:
                g.add_edge((M1, c, j), (M1, c + 1, j), kind="m1_along")
                g.add_edge((M2, c, j), (M2, c + 1, j), kind="m2_along")
            if j + 1 < self.ntracks:
                g.add_edge((M1, c, j), (M1, c, j + 1), kind="m1_across")
                g.add_edge((M2, c, j), (M2, c, j + 1), kind="m2_across")
        self.adjacency = {u: [(v, d["kind"]) for v, d in sorted(g[u].items())] for u in sorted(g.nodes)}
        # the same, as the search reads it: (v, kind, v's grid place, is it a via?)
        self.search_adjacency = {u: tuple((v, kind, v[1:], kind == "via") for v, kind in edges)
                                 for u, edges in self.adjacency.items()}
        self.step_places = {u: frozenset(v[1:] for v, _ in edges) for u, edges in self.adjacency.items()}
        return g

    # ---- neighbourhoods -------------------------------------------------------------------
    def _neighbourhoods(self):
        nodes = list(itertools.product(range(self.ncols), range(self.ntracks)))
        self.halo = {(c, j): [(cc, j) for cc in (c - 1, c, c + 1) if 0 <= cc < self.ncols] for c, j in nodes}
        self.box = {(c, j): [(cc, jj) for cc in (c - 1, c, c + 1) for jj in (j - 1, j, j + 1)
                             if 0 <= cc < self.ncols and 0 <= jj < self.ntracks] for c, j in nodes}
        self.closed_to = {n: {self.fixed[m] for m in self.halo[n] if m in self.fixed} for n in nodes}
        # A pin's access node keeps Metal2 off its 3 x 3 box and off the column two steps away on
        # at least one side: the block router tries a Via1 only on its Metal2 tracks and half
        # tracks (0.21 um apart here), and with Metal2 two columns away on both sides the window
        # left for the via's Metal2 landing is narrower than that.
        self.access_sides = {(c, j): [[(cc, jj) for jj in (j - 1, j, j + 1)
                                       if 0 <= cc < self.ncols and 0 <= jj < self.ntracks]
                                      for cc in (c - 2, c + 2)] for c, j in nodes}

    def _closed_m1(self, net: str, c: int, j: int) -> bool:
        return bool(self.closed_to[(c, j)] - {net})

    def _others(self, layer, name, c, j) -> set:
        near = self.near[layer].get((c, j))
        return {n for n, k in near.items() if k and n != name} if near else set()

    # ---- the search -------------------------------------------------------------------------
    def _step(self, name, route: NetRoute, soft: bool, around: dict | None = None):
        """The steps of net ``name``: (step, steps_from). ``step(u, v, kind)`` is the cost of one
        step, (cost, nets passed), or None where it is illegal; ``steps_from(u)`` lists the legal
        steps out of u in adjacency order as (v, v's grid place, via?, cost, nets passed, the state
        v is entered with when the path's last via is not near it, kind). The sets of nets passed
        are shared between answers: callers must not change them.

        Only the checks against the net's own route (its vias, its Metal2 diagonals) change from
        one search of a net to the next; the rest of a step's answer depends on the other nets'
        routes, the waiting nets and the rip counts, which stay put during one _route_net call.
        ``around`` remembers that rest; the caller may share it across the searches of one
        _route_net call."""
        if around is None:
            around = {}
        settled_steps = around.setdefault("steps", {})   # (v, kind) -> answer, before own-route checks
        settled_from = around.setdefault("from", {})     # u -> its steps, before own-route checks
        danger = self._diagonal_danger(route.m2_nodes)
        own_m2 = route.m2_nodes
        rips = self.rips
        # places with one of the net's own vias in their 3 x 3 box, other than on the place itself
        own_via_shadow = {n for w in route.vias for n in self.box[w] if n != w}
        own_route_near = own_via_shadow | danger   # only steps to these places need own-route checks

        def settled(v, kind):
            """The part of a step's answer that does not depend on the net's own route."""
            layer, c, j = v
            here = v[1:]
            if kind == "via":   # both landings as well as the cut
                if self._closed_m1(name, c, j) or here in self.m2_keepout:
                    return None
                passed = self._others("via", name, c, j) | self._others(M1, name, c, j) \
                    | self._others(M2, name, c, j)
                cost = COST_VIA
            elif layer == M1:
                if self._closed_m1(name, c, j):
                    return None
                passed = self._others(M1, name, c, j)
                cost = COST_M1_ALONG if kind == "m1_along" else COST_M1_ACROSS
            else:
                if here in self.m2_keepout:
                    return None
                passed = self._others(M2, name, c, j)
                cost = COST_M2_ALONG if kind == "m2_along" else COST_M2_ACROSS
            if layer == M1:   # do not sit on, or beside, the poly-contact places of nets still waiting
                waiting = self.candidate_reach.get(here, set()) & self.unrouted
                if waiting - {name}:
                    cost += COST_OTHER_CANDIDATE * len(waiting - {name})
            if passed:
                if not soft:
                    return None
                cost += sum(COST_RIP * (1 + rips.get(n, 0)) for n in passed)
            return cost, passed

        def own_route_allows(u, v, kind, here) -> bool:
            if kind == "via":
                if here in own_via_shadow:
                    return False
                if here in danger and self._diagonal_only(own_m2, {here}):
                    return False
            elif v[0] == M2:
                if here in danger and self._diagonal_only(own_m2 | {u[1:]}, {here}):
                    return False
            return True

        def step(u, v, kind):
            if not own_route_allows(u, v, kind, v[1:]):
                return None
            key = (v, kind)
            if key not in settled_steps:
                settled_steps[key] = settled(v, kind)
            return settled_steps[key]

        def steps_from(u):
            edges = settled_from.get(u)
            if edges is None:
                edges = settled_from[u] = []
                for v, kind, here, is_via in self.search_adjacency[u]:
                    key = (v, kind)
                    if key not in settled_steps:
                        settled_steps[key] = settled(v, kind)
                    result = settled_steps[key]
                    if result is not None:
                        edges.append((v, here, is_via, result[0], result[1], (v, here if is_via else None), kind))
            if self.step_places[u].isdisjoint(own_route_near):
                return edges
            return [e for e in edges if own_route_allows(u, e[0], e[6], e[1])]
        return step, steps_from

    @staticmethod
    def _diagonal_danger(own) -> set:
        """Nodes diagonal to the net's Metal2 (candidates for Router._diagonal_only)."""
        return {(c + dc, j + dj) for c, j in own for dc in (1, -1) for dj in (1, -1)}

    def _shortest(self, sources, targets, steps_from):
        """Multi-source Dijkstra to the nearest target; returns (node path, nets passed).

        A search state is a node and the place of the path's last Via1 while that is still a
        neighbour: two vias of one path keep V1.b, and a Metal2 run between two vias is at least
        two grid steps long (so it also meets M2.d)."""
        goals = {t for t in targets if t not in sources}
        heappush, heappop = heapq.heappush, heapq.heappop
        # A step's answer depends on the node it leaves, not on the rest of the search state, so
        # each node's legal steps (see Router._step) are listed once per search.
        expansions = {}
        dist, prev, heap, counter = {}, {}, [], itertools.count()
        for s in sorted(sources):
            dist[(s, None)] = 0.0
            heappush(heap, (0.0, next(counter), (s, None)))
        while heap:
            d, _, state = heappop(heap)
            if d > dist[state]:
                continue
            u, last_via = state
            if u in goals:
                path, passed = [u], set()
                while state in prev:
                    state, nets = prev[state]
                    passed |= nets
                    path.append(state[0])
                return path[::-1], passed
            edges = expansions.get(u)
            if edges is None:
                edges = expansions[u] = steps_from(u)
            if last_via is None:
                for v, here, is_via, cost, passed, nxt, _ in edges:
                    nd = d + cost
                    known = dist.get(nxt)   # (state keys are nested tuples: one hash, not two)
                    if known is None or nd < known:
                        dist[nxt], prev[nxt] = nd, (state, passed)
                        heappush(heap, (nd, next(counter), nxt))
                continue
            via_c, via_j = last_via
            for v, here, is_via, cost, passed, nxt, _ in edges:
                if -1 <= via_c - here[0] <= 1 and -1 <= via_j - here[1] <= 1:   # the last via is near
                    if is_via:
                        continue
                    nxt = (v, last_via)
                nd = d + cost
                known = dist.get(nxt)
                if known is None or nd < known:
                    dist[nxt], prev[nxt] = nd, (state, passed)
                    heappush(heap, (nd, next(counter), nxt))
        return None

    def _route_net(self, net: RouteNet, soft: bool):
        """Route one net against the others' committed routes; returns (NetRoute, nets passed)
        or None if no path exists (in soft mode: only if the net cannot be connected at all)."""
        route = NetRoute()
        passed_all = set()
        pending = list(net.terminals)
        fixed_terms = [t for t in pending if t.fixed]
        first = fixed_terms[0] if fixed_terms else pending[0]
        pending.remove(first)
        for t in fixed_terms:
            route.m1_nodes |= set(t.nodes)
        around = {}   # this net's steps apart from its own route (see _step); valid throughout this call
        step, _ = self._step(net.name, route, soft, around)

        def usable(n):
            return step(None, (M1,) + n, "m1_along")

        if first.fixed:
            tree = {(M1,) + n for n in first.nodes}
            self._add_column_strap(route, first)
            seed = None
        else:
            tree = {(M1,) + n for n in first.nodes if usable(n) is not None}
            seed = first
        if not pending:   # one terminal: a pin on a single gate; take its cheapest candidate
            options = sorted((usable(n[1:])[0], n[1:]) for n in tree)
            if not options:
                return None
            node = options[0][1]
            passed_all |= usable(node)[1]
            route.m1_nodes.add(node)
            route.chosen[first.name] = node
            return route, passed_all
        while pending:
            targets = {(M1,) + n: t for t in pending for n in sorted(t.nodes)}
            found = self._shortest(tree, targets, self._step(net.name, route, soft, around)[1])
            if found is None:
                return None
            path, passed = found
            passed_all |= passed
            reached = targets[path[-1]]
            pending.remove(reached)
            if seed is not None:  # the first terminal was a gate: keep the candidate the path left
                route.chosen[seed.name] = path[0][1:]
                tree = {path[0]}
                seed = None
            if not reached.fixed:
                route.chosen[reached.name] = path[-1][1:]
            self._add_path(route, path)
            tree |= set(path)
            if reached.fixed:
                tree |= {(M1,) + n for n in reached.nodes}
                self._add_column_strap(route, reached)
        return route, passed_all

    def _commit(self, name, route: NetRoute, sign: int):
        for layer, nodes in ((M1, route.m1_nodes), (M2, route.m2_nodes), ("via", route.vias)):
            reach = self.halo if layer == M1 else self.box
            for node in nodes:
                users = self.use[layer].setdefault(node, set())
                (users.add if sign > 0 else users.discard)(name)
                for m in reach[node]:
                    counts = self.near[layer].setdefault(m, {})
                    counts[name] = counts.get(name, 0) + sign

    def route(self) -> dict[str, NetRoute]:
        import random

        by_name = {n.name: n for n in self.nets}
        # scarce poly-contact places first, then the nets with most terminals
        base = [n.name for n in sorted(self.nets, key=lambda n: (self.scarcity[n.name], -len(n.terminals), n.name))]
        failed = []
        for attempt in range(ATTEMPTS):
            order = list(base)
            if attempt:   # the nets that failed last time go first, the rest shuffled (seeded)
                rest = [n for n in base if n not in failed]
                random.Random(attempt).shuffle(rest)
                order = [n for n in base if n in failed] + rest
            self.use = {M1: {}, M2: {}, "via": {}}
            self.near = {M1: {}, M2: {}, "via": {}}
            self.rips = {}
            routes: dict[str, NetRoute] = {}
            queue = list(order)
            self.unrouted = set(queue)
            failed = []
            while queue:
                name = queue.pop(0)
                self.unrouted.discard(name)
                found = self._route_net(by_name[name], soft=False) or self._route_net(by_name[name], soft=True)
                if found is None:
                    failed = [name]
                    break
                route, passed = found
                for victim in sorted(passed):
                    self._commit(victim, routes.pop(victim), -1)
                    self.rips[victim] = self.rips.get(victim, 0) + 1
                    queue.append(victim)
                    self.unrouted.add(victim)
                if any(self.rips[v] > MAX_RIPUPS_PER_NET for v in passed):
                    failed = sorted(passed | {name})
                    break
                routes[name] = route
                self._commit(name, route, +1)
            if not queue and not failed:
                try:
                    self._meet_min_area(routes)
                except RoutingError as exc:
                    failed = exc.nets
                    continue
                clash = self._conflicts()
                diagonal = sorted(n for n, r in routes.items()
                                  if any(self._diagonal_only({m}, r.m2_nodes - {m}) for m in r.m2_nodes))
                if clash or diagonal:   # a path that broke a neighbourhood inside itself: try again
                    failed = diagonal or sorted({n for k in clash for n in self.use[k[0]].get(k[1:], ())})
                    continue
                blocked = self._settle_access(routes)
                if blocked:   # keep Metal2 off a place on each, and route again
                    for p in blocked:
                        # each time a pin is blocked again, reserve another of its places
                        tries = self.pin_blocked.get(p, 0)
                        self.pin_blocked[p] = tries + 1
                        nodes = sorted(routes[p].m1_nodes, key=lambda n: (self._m2_near(n), n))
                        self.pin_keepout[p] = self._access_keepout(nodes[tries % len(nodes)])
                    self.m2_keepout = set().union(*self.pin_keepout.values())
                    failed = blocked
                    continue
                self.attempts = attempt + 1
                return routes
        raise RoutingError(f"cannot route nets {', '.join(failed)} in {ATTEMPTS} attempts", failed)

    @staticmethod
    def _diagonal_only(own, new) -> bool:
        """Would Metal2 nodes ``new`` sit diagonally beside the net's own Metal2 ``own`` with neither
        corner between them on the net? Such landings cannot be joined without reaching towards
        another net's neighbourhood (M2.b), so the router never makes them."""
        nodes = set(own) | set(new)
        for c, j in new:
            for dc, dj in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
                m = (c + dc, j + dj)
                if m in own and (c + dc, j) not in nodes and (c, j + dj) not in nodes:
                    return True
        return False

    def _m2_near(self, node) -> int:
        """Metal2 nodes of any net in the way of a Via1 on ``node`` from above (0: free)."""
        inside = sum(1 for m in self.box[node] if self.use[M2].get(m))
        return inside + min(sum(1 for m in side if self.use[M2].get(m)) for side in self.access_sides[node])

    def _access_keepout(self, node) -> set:
        """The nodes a pin's access node needs free of Metal2: its box and the freer side column."""
        side = min(self.access_sides[node], key=lambda s: sum(1 for m in s if self.use[M2].get(m)))
        return set(self.box[node]) | set(side)

    def _settle_access(self, routes) -> list[str]:
        """Give every pin an access node (see _access_plan), leading a pin on Metal1 to a new
        place where it has none; returns the pins left without one."""
        if self._access_plan(routes) is not None:
            return []
        chosen, blocked = {}, []
        pins = [p for p in self.pins if p in routes]
        for p in sorted(pins, key=lambda p: (sum(self._m2_near(n) == 0 for n in routes[p].m1_nodes), p)):
            free = [n for n in sorted(routes[p].m1_nodes) if self._m2_near(n) == 0 and self._apart(n, chosen)]
            node = free[0] if free else self._extend_to_access(p, routes[p], chosen)
            if node is None:
                blocked.append(p)
            else:
                chosen[p] = node
        return blocked

    def _apart(self, node, chosen: dict) -> bool:
        """Outside the 3 x 3 box of every node already chosen for another pin."""
        return all(max(abs(node[0] - m[0]), abs(node[1] - m[1])) > 1 for m in chosen.values())

    def _extend_to_access(self, name: str, route: NetRoute, chosen: dict):
        """Lead the pin on Metal1 (free nodes only) to the nearest node with no Metal2 around it
        and apart from the other pins' access nodes; returns that node (None: there is none)."""
        from collections import deque

        prev = {n: None for n in sorted(route.m1_nodes)}
        queue = deque(prev)
        while queue:
            u = queue.popleft()
            if self._m2_near(u) == 0 and u not in route.m1_nodes and self._apart(u, chosen):
                path = [u]
                while prev[path[-1]] is not None:
                    path.append(prev[path[-1]])
                new = NetRoute(m1_nodes=set(path) - route.m1_nodes)
                route.m1_nodes |= new.m1_nodes
                route.m1_edges |= {frozenset(e) for e in zip(path, path[1:])}
                self._commit(name, new, +1)
                return u
            c, j = u
            for v in ((c + 1, j), (c - 1, j), (c, j + 1), (c, j - 1)):
                if v in prev or not (0 <= v[0] < self.ncols and 0 <= v[1] < self.ntracks):
                    continue
                if self._closed_m1(name, *v) or self._others(M1, name, *v):
                    continue
                prev[v] = u
                queue.append(v)
        return None

    def _access_plan(self, routes):
        """One access node per pin, with no Metal2 around it and no two in each other's 3 x 3 box,
        so that a block router can drop a Via1 on every pin at once (its Metal2 landings keep
        M2.b, the cuts V1.b). None where no such choice exists."""
        pins = [p for p in self.pins if p in routes]
        options = {p: [n for n in sorted(routes[p].m1_nodes) if self._m2_near(n) == 0] for p in pins}
        pins.sort(key=lambda p: (len(options[p]), p))   # the most constrained pin first

        def place(k, chosen):
            if k == len(pins):
                return dict(chosen)
            for node in options[pins[k]]:
                if self._apart(node, chosen):
                    chosen[pins[k]] = node
                    found = place(k + 1, chosen)
                    if found:
                        return found
                    del chosen[pins[k]]
            return None
        return place(0, {})

    def _conflicts(self) -> set:
        bad = set()
        for layer in (M1, M2):
            for (c, j), users in self.use[layer].items():
                for name in users:
                    if self._others(layer, name, c, j):
                        bad.add((layer, c, j))
        for (c, j), users in self.use["via"].items():
            if not users:
                continue
            near = sum(len(self.use["via"].get(n, ())) for n in self.box[(c, j)] if n != (c, j))
            if len(users) > 1 or near:
                bad.add(("via", c, j))
        return bad

    @staticmethod
    def _add_column_strap(route: NetRoute, term: Terminal):
        nodes = sorted(term.nodes)
        for a, b in zip(nodes, nodes[1:]):
            route.m1_edges.add(frozenset((a, b)))

    @staticmethod
    def _add_path(route: NetRoute, path):
        for layer, c, j in path:
            (route.m1_nodes if layer == M1 else route.m2_nodes).add((c, j))
        for u, v in zip(path, path[1:]):
            if u[0] != v[0]:
                route.vias.add(u[1:])
            elif u[0] == M1:
                route.m1_edges.add(frozenset((u[1:], v[1:])))
            else:
                route.m2_edges.add(frozenset((u[1:], v[1:])))

    # ---- Metal1 minimum area (M1.d) --------------------------------------------------------
    def _meet_min_area(self, routes: dict[str, NetRoute]):
        """Give every Metal1 shape the minimum area (M1.d): first by stretching a landing on the
        outermost track toward its rail (nothing else lives there), then by taking a free
        neighbouring grid node."""
        need = rule("M1.d")
        outer = (0, self.ntracks - 1)
        for name, route in routes.items():
            comps = self.m1_components(route)
            while comps:
                comp = comps.pop()
                if self._area(comp, route.extended) >= need - 1e-9:
                    continue
                stretch = [n for n in sorted(comp) if n[1] in outer and n not in route.extended]
                if stretch:
                    route.extended.add(stretch[0])
                    comps.append(comp)
                    continue
                grown = self._grow(name, route, comp)
                if grown is None:
                    raise RoutingError(f"net {name}: no room to give its Metal1 at "
                                       f"column {min(comp)[0]} track {min(comp)[1]} the minimum area (M1.d)", [name])
                comps.append(comp | {grown})

    @staticmethod
    def m1_components(route: NetRoute):
        """The net's Metal1 pieces (node sets), in a fixed order."""
        g = nx.Graph()
        g.add_nodes_from(sorted(route.m1_nodes))
        g.add_edges_from(sorted(tuple(sorted(e)) for e in route.m1_edges))
        for c, j in route.m1_nodes:     # landings one column apart overlap: one shape
            if (c + 1, j) in route.m1_nodes:
                g.add_edge((c, j), (c + 1, j))
        return sorted((set(comp) for comp in nx.connected_components(g)), key=min)

    @staticmethod
    def _area(comp, extended=()):
        px, py = TEMPLATE.m1_pad
        pitch, tracks = TEMPLATE.column_pitch, TEMPLATE.tracks
        rows = {}
        for c, j in comp:
            rows.setdefault(j, []).append(c)
        area = sum(px * py + (max(cols) - min(cols)) * pitch * py for cols in rows.values())
        for c, j in comp:
            if (c, j + 1) in comp:
                area += px * (tracks[j + 1] - tracks[j] - py)
            if (c, j) in extended:
                area += px * TEMPLATE.rail_side_stretch
        return area

    def _grow(self, name, route, comp):
        """Add one free neighbouring node to a too-small Metal1 shape; return it (or None)."""
        for c, j in sorted(comp):
            for nc, nj in ((c + 1, j), (c - 1, j), (c, j + 1), (c, j - 1)):
                if not (0 <= nc < self.ncols and 0 <= nj < self.ntracks) or (nc, nj) in route.m1_nodes:
                    continue
                if self._closed_m1(name, nc, nj) or self._others(M1, name, nc, nj):
                    continue
                route.m1_nodes.add((nc, nj))
                route.m1_edges.add(frozenset(((c, j), (nc, nj))))
                self._commit(name, NetRoute(m1_nodes={(nc, nj)}), +1)
                return (nc, nj)
        return None
