"""Input vectors for the C-element sim gate, shared by the analog and the Verilog run.

A C-element's state is (A, B, Q). From every reachable state we apply every input change in
which the inputs agree on a direction: A alone, B alone, and A and B together. (A and B moving in
opposite directions at once is a hazard of the C-element and has no defined analog outcome.)
The walk starts with one reset period at A=B=0, then visits each transition once, moving along
already-covered transitions only to reach the next uncovered one.
"""
from collections import deque


def c_next(a, b, q):
    """Reference C-element: Q follows A and B when they agree, else holds."""
    return a if a == b else q


def _moves(a, b):
    out = [(1 - a, b), (a, 1 - b)]
    if a == b:
        out.append((1 - a, 1 - b))      # both rise or both fall together
    return out


def transitions():
    """Every (state, next inputs) pair that the vectors must cover."""
    seen, todo = set(), deque([(0, 0, 0)])
    edges = []
    while todo:
        s = todo.popleft()
        if s in seen:
            continue
        seen.add(s)
        a, b, q = s
        for na, nb in _moves(a, b):
            edges.append((s, (na, nb)))
            todo.append((na, nb, c_next(na, nb, q)))
    return edges


def vectors():
    """List of (A, B) per period; period 0 resets to A=B=0 (Q=0)."""
    todo = set(transitions())
    s = (0, 0, 0)
    seq = [(0, 0)]
    while todo:
        # breadth-first search for the nearest uncovered transition
        prev = {s: None}
        q = deque([s])
        found = None
        while q and found is None:
            cur = q.popleft()
            a, b, qq = cur
            for mv in _moves(a, b):
                if (cur, mv) in todo:
                    found = (cur, mv)
                    break
                nxt = (mv[0], mv[1], c_next(mv[0], mv[1], qq))
                if nxt not in prev:
                    prev[nxt] = (cur, mv)
                    q.append(nxt)
        cur, mv = found
        path = [mv]
        while prev[cur] is not None:
            cur, m = prev[cur]
            path.append(m)
        for m in reversed(path):
            seq.append(m)
            todo.discard((s, m))
            s = (m[0], m[1], c_next(m[0], m[1], s[2]))
    return seq


def expected(seq, q0=None):
    """Reference Q after each vector (None = unknown before the first agreement)."""
    q, out = q0, []
    for a, b in seq:
        q = a if a == b else q
        out.append(q)
    return out


if __name__ == "__main__":
    v = vectors()
    print(len(v), v)
    print(expected(v))
