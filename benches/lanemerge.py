"""Exact reduction of the lane deck: identical parallel instances merged into one with m.

The lane's cost is its device count times its Newton iterations (ngspice evaluates every
FinFET at every iteration, static or not). Many of its instances are identical and in parallel
once the static code nets are tied: the driver's slice groups that share a code bit value, the
ODT legs, the DQS driver copies whose three cursor inputs are one net. Each such set is one
instance with m, carrying the same currents and charges as the set, so the deck's solution is
the same (to the solver's tolerances).

The reduction works on the run's deck only; the product's netlists (cells/, spice/) are not
changed. For each instance of the top whose ports see static nets it writes a specialised copy
of the subcircuit (and of those below it):

1. Port ties. Two ports are tied when they meet the same net, or two static nets at the same
   level (a code bit at 1 is the same voltage as any other code bit at 1: each comes from a tie
   cell through a route that carries no DC current). Inside the copy a tied port is renamed to
   the first port of its class.
2. Symmetric nets. Two instances of the same subcircuit or model with the same parameters that
   differ only in internal nets (not ports, not ground) are merged when swapping those nets is
   an automorphism of the whole body: every element maps onto an element of the same kind,
   model, value and parameters, and every matched pair's m stands in one ratio (a group already
   merged to m=2 beside one of m=1 merges only if all its loads are doubled too). The swap is
   grown from the pair outward (a net bound in the pair drags in each element on it) and then
   checked on the whole body, so what is merged is proved symmetric, never assumed. Symmetric nets start at the same voltage (the run starts
   from zero with `uic`; a net with an initial condition is kept by name) and follow the same
   equations, so they are one net.
3. Parallel merge. Elements of the same kind, model, value, parameters and nets become one
   with the sum of their m. R and C are merged the same way (m on R is parallel resistors).

ngspice does not carry an m on a subcircuit call down to the OSDI devices inside it (measured
here: a subcircuit call with m=2 over BSIM-CMG devices switched as one call, not two), so the
multiplicity is pushed down: a subcircuit called with m = K gets a copy whose every element's
m is multiplied by K, and no X line of the output carries an m.

Only subcircuits made of X, N (OSDI devices), R and C elements are reduced; a subcircuit with
any other element (the channel's coupled inductors, sources) is left as it is, and asking to tie
its ports or scale it raises ValueError.
"""

import re
from collections import Counter
from dataclasses import dataclass, replace

__all__ = ["Element", "Subckt", "parse", "parse_elements", "Reducer", "count_devices", "net_exists",
           "keep_for", "rewrite_top", "write_element", "merge_symmetric", "parallel_merge",
           "GROUND"]

#: Nets that are ground in every scope.
GROUND = frozenset({"0", "gnd"})

_KINDS = ("x", "n", "r", "c")


@dataclass
class Element:
    """One netlist line: name, kind (first letter), nodes, model (x, n) or value (r, c), the
    parameters other than m (sorted key=value pairs), and m as an ngspice expression."""
    name: str
    kind: str
    nodes: tuple
    model: str
    value: str
    params: tuple
    mult: str = "1"

    def key(self):
        """What must match for two elements to be the same but for their nets and their m:
        kind, model, value and parameters."""
        return (self.kind, self.model, self.value, self.params)

    def sig(self):
        """key() and the nets (R and C are symmetric): what must match for two elements to be
        parallel, whatever their m, and what a net swap must map onto itself."""
        nodes = tuple(sorted(self.nodes)) if self.kind in ("r", "c") else self.nodes
        return (self.key(), nodes)


@dataclass
class Subckt:
    name: str
    ports: tuple
    defaults: tuple        # 'key=value' strings of the .subckt line
    body: list             # its X, N, R and C elements
    text: str              # the definition as read
    reducible: bool = True  # False when it holds any other element or a control card


def _tokens(line):
    """Split a card on white space, keeping a {...} expression with spaces as one token, and
    dropping an inline comment (' $' or ' ;' to the end of the line)."""
    line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0]
    out, depth, cur = [], 0, ""
    for ch in line:
        if ch in " \t" and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
            continue
        depth += (ch == "{") - (ch == "}")
        if depth < 0:
            raise ValueError(f"unbalanced braces in: {line.strip()}")
        cur += ch
    if depth:
        raise ValueError(f"unbalanced braces in: {line.strip()}")
    if cur:
        out.append(cur)
    # 'key = value' written with spaces becomes one 'key=value' token
    joined = []
    for tok in out:
        if joined and (tok == "=" or joined[-1].endswith("=") or tok.startswith("=")):
            joined[-1] += tok
        else:
            joined.append(tok)
    return joined


def _cards(text):
    """Logical lines: '+' continuations joined, comment lines and blank lines dropped."""
    cards = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not cards:
                raise ValueError("a continuation line with nothing before it")
            cards[-1] += " " + s[1:]
        else:
            cards.append(s)
    return cards


def _element(card):
    """An Element from one card, or None for a kind that is not reduced."""
    toks = [t.lower() for t in _tokens(card)]
    name = toks[0]
    kind = name[0]
    if kind not in _KINDS:
        return None
    pos = [t for t in toks[1:] if "=" not in t]
    kv = [t for t in toks[1:] if "=" in t]
    params, mult = [], "1"
    for t in kv:
        k, v = t.split("=", 1)
        if not k or not v:
            raise ValueError(f"parameter without a name or value in: {card}")
        if k == "m":
            mult = v.strip("{}")
        else:
            params.append((k, v))
    if kind in ("x", "n"):
        if len(pos) < 2:
            raise ValueError(f"an instance with no nodes or no model: {card}")
        nodes, model, value = tuple(pos[:-1]), pos[-1], ""
    else:
        if len(pos) != 3:
            raise ValueError(f"a two-terminal element needs two nodes and a value: {card}")
        nodes, model, value = tuple(pos[:2]), "", pos[2]
    return Element(name, kind, nodes, model, value, tuple(sorted(params)), mult)


def parse_elements(text):
    """Elements of a netlist's top (outside every .subckt and .control block); cards of other
    kinds are skipped."""
    out, depth, control = [], 0, False
    for card in _cards(text):
        low = card.lower()
        if low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif control:
            continue
        elif low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif depth == 0 and not low.startswith("."):
            e = _element(card)
            if e is not None:
                out.append(e)
    return out


def parse(text):
    """{name: Subckt} for every .subckt in a netlist text (names in lower case)."""
    subs, cur, lines, body = {}, None, [], []
    for card in _cards(text):
        low = card.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ValueError(f"nested .subckt in {cur[0]}")
            toks = [t.lower() for t in _tokens(card)]
            if len(toks) < 2:
                raise ValueError(f"a .subckt with no name: {card}")
            ports = tuple(t for t in toks[2:] if "=" not in t and t != "params:")
            defaults = tuple(t for t in toks[2:] if "=" in t)
            cur, lines, body, reducible = (toks[1], ports, defaults), [card], [], True
        elif low.startswith(".ends"):
            if cur is None:
                raise ValueError(".ends with no .subckt")
            lines.append(card)
            subs[cur[0]] = Subckt(cur[0], cur[1], cur[2], body, "\n".join(lines), reducible)
            cur = None
        elif cur is not None:
            lines.append(card)
            e = None if low.startswith(".") else _element(card)
            if e is None:
                reducible = False    # a control card or an element of another kind: not reduced
            else:
                body.append(e)
    if cur is not None:
        raise ValueError(f".subckt {cur[0]} has no .ends")
    return subs


def _num(expr):
    """The value of a plain number expression, or None."""
    try:
        return float(expr)
    except ValueError:
        return None


def _fmt_num(x):
    return str(int(x)) if float(x).is_integer() else repr(x)


def _mult_sum(a, b):
    na, nb = _num(a), _num(b)
    if na is not None and nb is not None:
        return _fmt_num(na + nb)
    return f"({a})+({b})"


def _mult_scale(a, k):
    na = _num(a)
    if na is not None:
        return _fmt_num(na * k)
    return a if k == 1 else f"{_fmt_num(k)}*({a})"


def _mult_ratio(a, b):
    """m_a / m_b when both are a number times the same expression (or plain numbers), else None."""
    def parts(x):
        n = _num(x)
        if n is not None:
            return n, ""
        m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)\*\((.*)\)", x)
        if m and _num(m.group(1)) is not None:
            return float(m.group(1)), m.group(2)
        return 1.0, x
    fa, ba = parts(a)
    fb, bb = parts(b)
    if ba != bb or fb == 0:
        return None
    return fa / fb


def parallel_merge(body):
    """Elements with the same signature as one, m summed. Returns (new body, merged count)."""
    seen, out, merged = {}, [], 0
    for e in body:
        s = e.sig()
        if s in seen:
            i = seen[s]
            out[i] = replace(out[i], mult=_mult_sum(out[i].mult, e.mult))
            merged += 1
        else:
            seen[s] = len(out)
            out.append(e)
    return out, merged


class _Index:
    """Look-ups over one body: elements by net, and by (key, node position, net)."""

    def __init__(self, body):
        self.body = body
        self.by_net = {}
        self.by_kpn = {}
        for i, e in enumerate(body):
            k = e.key()
            for p, n in enumerate(e.nodes):
                self.by_net.setdefault(n, []).append((i, p))
                self.by_kpn.setdefault((k, p, n), []).append(i)
        self.sigs = Counter(e.sig() for e in body)


def _automorphism(ix, a, b, fixed):
    """Grow the net swap that takes element a to element b and check it on the whole body.
    Returns {net: image} (an involution on the moved nets), or None if no such swap exists.

    The m of matched elements may differ by one ratio r, the same for every pair (m on a's
    side over m on b's side): then every node equation on a's side is r times its image on
    b's side, so the swapped nets still carry the same voltages. With r other than 1 no
    element may touch nets of both sides."""
    body = ix.body
    sigma = {}
    pinned = set()
    side = {}

    def bind(x, y, trial):
        """Record x <-> y in trial (a dict layered over sigma); False on a conflict."""
        if x == y:
            if sigma.get(x, x) != x or trial.get(x, x) != x:
                return False
            trial.setdefault(("pin", x), True)
            return True
        if x in fixed or y in fixed or x in pinned or y in pinned:
            return False
        for p, q in ((x, y), (y, x)):
            have = trial.get(p, sigma.get(p))
            if have is not None and have != q:
                return False
            if ("pin", p) in trial:
                return False
        trial[x], trial[y] = y, x
        return True

    def match(e, f):
        trial = {}
        for x, y in zip(e.nodes, f.nodes):
            img = trial.get(x, sigma.get(x))
            if img is not None:
                if img != y:
                    return None
                continue
            if not bind(x, y, trial):
                return None
        return trial

    def commit(trial, queue, e_side, e_nodes):
        for k, v in trial.items():
            if isinstance(k, tuple):
                pinned.add(k[1])
            elif k not in sigma:
                sigma[k] = v
                queue.append(k)
                side[k] = e_side if k in e_nodes else 1 - e_side

    if len(a.nodes) != len(b.nodes) or a.key() != b.key():
        return None
    first = match(a, b)
    if first is None:
        return None
    queue = []
    commit(first, queue, 0, set(a.nodes))
    matched = {id(a): b, id(b): a}
    pairs = [(a, b)]                    # (element on side 0, its image on side 1)
    while queue:
        n = queue.pop()
        for i, p in ix.by_net.get(n, ()):
            e = body[i]
            if id(e) in matched:
                continue
            e_side = side[n]
            best = None
            for j in ix.by_kpn.get((e.key(), p, sigma[n]), ()):
                f = body[j]
                if id(f) in matched and matched[id(f)] is not e:
                    continue
                if len(f.nodes) != len(e.nodes):
                    continue
                trial = match(e, f)
                if trial is None:
                    continue
                if not any(not isinstance(k, tuple) for k in trial):
                    best = (f, trial)
                    break
                if best is None:
                    best = (f, trial)
            if best is None:
                return None
            f, trial = best
            commit(trial, queue, e_side, set(e.nodes))
            matched[id(e)], matched[id(f)] = f, e
            pairs.append((e, f) if e_side == 0 else (f, e))
    moved = {k: v for k, v in sigma.items() if k != v}
    if not moved:
        return None
    # No element may join a net to its image (it would be shorted by the merge).
    for n, img in moved.items():
        for i, _ in ix.by_net.get(n, ()):
            if img in body[i].nodes:
                return None
    # The whole body, mapped, must be the body again (m aside) ...
    image = Counter(replace(e, nodes=tuple(moved.get(n, n) for n in e.nodes)).sig() for e in body)
    if image != ix.sigs:
        return None
    # ... and every matched pair's m in one ratio.
    ratios = {_mult_ratio(e.mult, f.mult) for e, f in pairs}
    if len(ratios) != 1 or None in ratios:
        return None
    if ratios != {1.0}:
        for e in body:
            sides = {side[n] for n in e.nodes if n in moved}
            if len(sides) > 1:
                return None
    return moved


def merge_symmetric(body, fixed, keep=frozenset()):
    """Merge every proved-symmetric pair and every parallel set in body, to a fixed point.
    fixed: nets that are never moved (ports, ground); keep: internal nets whose names must
    stay (probed or with an initial condition). Returns the reduced body."""
    body, _ = parallel_merge(body)
    order = {}
    for e in body:
        for n in e.nodes:
            order.setdefault(n, len(order))
    failed = set()          # pairs already tried on an earlier body: skipped until a clean pass
    clean = False
    while True:
        ix = _Index(body)
        done = False
        inst = [e for e in body if e.kind in ("x", "n")]
        groups = {}
        for e in inst:
            groups.setdefault(e.key(), []).append(e)
        for group in groups.values():
            for i, a in enumerate(group):
                for b in group[i + 1:]:
                    if a.nodes == b.nodes:
                        continue
                    if any(x != y and (x in fixed or y in fixed) for x, y in zip(a.nodes, b.nodes)):
                        continue
                    pair = (a.sig(), b.sig())
                    if pair in failed and not clean:
                        continue
                    sigma = _automorphism(ix, a, b, fixed)
                    ren = _renaming(sigma, keep, order) if sigma else None
                    if not ren:
                        failed.add(pair)
                        continue
                    body = [replace(e, nodes=tuple(ren.get(n, n) for n in e.nodes)) for e in body]
                    body, _ = parallel_merge(body)
                    done = True
                    break
                if done:
                    break
            if done:
                break
        if done:
            clean = False
            continue
        if clean:
            return body
        clean = True        # one more pass that retries every pair, so the result is a fixed point


def _renaming(sigma, keep, order):
    """Each moved pair renamed onto the net that comes first (or the kept one); None if both
    nets of a pair must keep their names."""
    ren = {}
    for x, y in sigma.items():
        if x in ren or y in ren:
            continue
        if x in keep and y in keep:
            return None
        stay, go = sorted((x, y), key=lambda n: (n not in keep, order.get(n, 1 << 30)))
        ren[go] = stay
    return ren


class Reducer:
    """Specialised, merged copies of subcircuits for instances whose ports see static nets.

    subckts: {name: Subckt} of every definition the deck holds. keep: {subckt name: set of
    internal nets that must keep their names}. Each copy is named '<cell>__r<n>' and written
    by definitions() after the deck's own definitions."""

    def __init__(self, subckts, keep=None):
        self.subckts = subckts
        self.keep = keep or {}
        self.memo = {}
        self.out = []          # (name, text) of the copies, in the order made

    def specialise(self, cell, port_keys, k=1):
        """The name of a copy of `cell` for one call: port_keys[i] is the net seen by port i,
        or ('static', level) for a static net; k the call's multiplicity (a whole number)."""
        sub = self.subckts.get(cell)
        if sub is None:
            raise ValueError(f"no subcircuit {cell}")
        if len(port_keys) != len(sub.ports):
            raise ValueError(f"{cell}: {len(port_keys)} nets for {len(sub.ports)} ports")
        if k != int(k) or k < 1:
            raise ValueError(f"{cell}: multiplicity must be a whole number >= 1, got {k}")
        k = int(k)
        first = {}
        rep = []
        for i, pk in enumerate(port_keys):
            rep.append(first.setdefault(pk, i))
        memo_key = (cell, tuple(rep), tuple(pk[1] if isinstance(pk, tuple) else None
                                            for pk in port_keys), k)
        if memo_key in self.memo:
            return self.memo[memo_key]
        tied = any(r != i for i, r in enumerate(rep))
        static = {sub.ports[i]: pk[1] for i, pk in enumerate(port_keys)
                  if isinstance(pk, tuple) and rep[i] == i}
        if not sub.reducible:
            if tied or k != 1:
                raise ValueError(f"{cell} holds elements that cannot be reduced")
            self.memo[memo_key] = cell
            return cell
        ren = {sub.ports[i]: sub.ports[rep[i]] for i in range(len(rep))}
        body = [replace(e, nodes=tuple(ren.get(n, n) for n in e.nodes)) for e in sub.body]
        fixed = set(sub.ports) | GROUND
        body = merge_symmetric(body, fixed, frozenset(self.keep.get(cell, ())))
        changed = tied or k != 1 or len(body) != len(sub.body)
        new = []
        for e in body:
            if e.kind == "x":
                m = _num(e.mult)
                if m is None or m != int(m):
                    raise ValueError(f"{cell}: instance {e.name} has an m that is not a whole number")
                keys = [("static", static[n]) if n in static else n for n in e.nodes]
                child = self.specialise(e.model, keys, int(m) * k)
                if child != e.model or e.mult != "1":
                    changed = True
                new.append(replace(e, model=child, mult="1"))
            else:
                new.append(replace(e, mult=_mult_scale(e.mult, k)))
        if not changed:
            self.memo[memo_key] = cell
            return cell
        name = f"{cell}__r{len(self.out)}"
        self.memo[memo_key] = name
        self.subckts[name] = Subckt(name, sub.ports, sub.defaults, new, "")
        self.out.append((name, _write(name, sub.ports, sub.defaults, new)))
        return name

    def reduce_top(self, elements, static_nets):
        """The top's elements with each X line pointing at its reduced copy.
        static_nets: {net: level} of the top's static nets."""
        out = []
        for e in elements:
            if e.kind == "x" and e.model in self.subckts:
                keys = [("static", static_nets[n]) if n in static_nets else n for n in e.nodes]
                m = _num(e.mult)
                if m is None or m != int(m):
                    raise ValueError(f"top instance {e.name} has an m that is not a whole number")
                out.append(replace(e, model=self.specialise(e.model, keys, int(m)), mult="1"))
            else:
                out.append(e)
        return out

    def definitions(self):
        return "\n".join(text for _, text in self.out)


def write_element(e):
    """One card for an Element."""
    mid = " ".join(e.nodes)
    head = f"{e.name} {mid} {e.model if e.kind in ('x', 'n') else e.value}"
    params = " ".join(f"{k}={v}" for k, v in e.params)
    m = "" if e.mult == "1" else (f" m={e.mult}" if _num(e.mult) is not None else f" m={{{e.mult}}}")
    return (head + (" " + params if params else "") + m).strip()


def _write(name, ports, defaults, body):
    head = [f".subckt {name}"] + list(ports) + list(defaults)
    lines, cur = [], ""
    for tok in head:
        if len(cur) + len(tok) > 100:
            lines.append(cur)
            cur = "+"
        cur += (" " if cur else "") + tok
    lines.append(cur)
    lines += [write_element(e) for e in body]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def count_devices(subckts, elements):
    """OSDI device instances (N lines) that a list of top elements reaches: each instance counts
    once whatever its m (ngspice evaluates it once an iteration)."""
    memo = {}

    def count(cell):
        if cell in memo:
            return memo[cell]
        sub = subckts.get(cell)
        if sub is None:
            raise ValueError(f"no subcircuit {cell}")
        total = sum(1 if e.kind == "n" else count(e.model) if e.kind == "x" else 0
                    for e in sub.body)
        memo[cell] = total
        return total

    return sum(1 if e.kind == "n" else count(e.model) if e.kind == "x" else 0 for e in elements)


def net_exists(subckts, elements, path):
    """True if a hierarchical net 'x1.x2.net' (or a top net) is a node of the reduced deck."""
    parts = path.lower().split(".")
    scope = elements
    for inst in parts[:-1]:
        e = next((e for e in scope if e.kind == "x" and e.name == inst), None)
        if e is None:
            return False
        sub = subckts.get(e.model)
        if sub is None:
            return False
        scope = sub.body
        if parts[-1] in sub.ports:
            return True
    return any(parts[-1] in e.nodes for e in scope)


def keep_for(subckts, elements, paths):
    """{cell: internal nets to keep by name} for hierarchical nets 'x1.x2.net' below the top:
    each is kept in the cell that holds it (top nets are never renamed)."""
    keep = {}
    for path in paths:
        parts = path.lower().split(".")
        scope, cell = elements, None
        for inst in parts[:-1]:
            e = next((e for e in scope if e.kind == "x" and e.name == inst), None)
            if e is None or e.model not in subckts:
                raise ValueError(f"no instance {inst} on the path {path}")
            cell = e.model
            scope = subckts[cell].body
        if cell is not None:
            keep.setdefault(cell, set()).add(parts[-1])
    return keep


def rewrite_top(text, elements):
    """The top's cards with each X call written from `elements` (same names), other cards as
    they were; comment lines are dropped."""
    by_name = {e.name: e for e in elements if e.kind == "x"}
    out, depth = [], 0
    for card in _cards(text):
        low = card.lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        name = low.split()[0]
        if depth == 0 and name in by_name:
            out.append(write_element(by_name[name]))
        else:
            out.append(card)
    return "\n".join(out)
