"""Cycle model of the akeclk multi-modulus divider (cells/div.sp), edge for edge."""

from dataclasses import dataclass, field

# 3-bit Johnson count (one bit changes a step), index = cycle number mod 6
GRAY = (0b000, 0b001, 0b011, 0b111, 0b110, 0b100)
GRAY_RESET = GRAY[-1]
CELLS = 4
RATIO_MIN = 16
RATIO_MAX = 31
WINDOW = 6


class DividerError(ValueError):
    """A divider input or sampled word the model can't place."""


def ratio(p):
    """Division ratio of one cycle for the word p = 8*p3 + 4*p2 + 2*p1 + p0."""
    _check_p(p)
    return RATIO_MIN + p


def gray_index(g):
    """Cycle number mod 6 of a count value g[2:0]."""
    if g not in GRAY:
        raise DividerError(f"g = {g:#05b} is not a count value")
    return GRAY.index(g)


def _check_p(p):
    if not isinstance(p, int) or not 0 <= p <= 15:
        raise DividerError(f"p must be an integer 0..15, not {p!r}")


@dataclass(frozen=True)
class State:
    """Divider state after one DCO rising edge has rippled through."""

    edge: int
    c1: int
    c2: int
    g: int
    out: int
    cycle: int          # cycle that this state belongs to, -1 before the first boundary
    offset: int         # edges since that cycle's boundary (0 on the boundary edge)
    o: tuple = field(default=(0, 0, 0, 0), compare=False)
    b: tuple = field(default=(0, 1, 1, 1), compare=False)

    @property
    def word(self):
        """Word in the sampler's bit order: bit 0 c1, bit 1 c2, bits 2..4 g."""
        return self.c1 | self.c2 << 1 | self.g << 2


class Divider:
    """Four 2/3 cells, p latch, reset synchroniser and cycle count.

    Cell i holds (o, b) and is clocked by the rising edge of the DCO (i = 0) or of
    o of the cell before. On its edge o <- b and b <- ~b & ~(o & m & p_i), with
    m_3 = 1 and m_i = m_(i+1) & b_(i+1). out = m_0 & b_0 is high for the first DCO
    period of a cycle; its rising edge is the boundary, advances g and opens the p
    latch, which closes on the next DCO edge.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.o = [0, 0, 0, 0]
        self.b = [0, 1, 1, 1]
        self.g = GRAY_RESET
        self.sync = 0
        self.latched = 0
        self.out = 0
        self.edge = -1
        self.cycle = -1
        self.offset = 0
        self.decisions = []

    def _mod(self, i):
        m = 1
        for j in range(CELLS - 1, i, -1):
            m &= self.b[j]
        return m

    @property
    def word(self):
        """Present state in the sampler's bit order, as State.word."""
        return self.o[0] | self.o[1] << 1 | self.g << 2

    def step(self, rst_n, p_in):
        """Apply one DCO rising edge with rst_n and the p input as they stand at it."""
        _check_p(p_in)
        self.edge += 1
        self.decisions = []

        # p latch closes on the edge after the boundary
        if self.out:
            self.latched = p_in
        p_bits = [(self.latched >> i) & 1 for i in range(CELLS)]

        # reset synchroniser (on the falling edge before this one); cell 0 sees its old value
        reset_cell0 = not self.sync
        self.sync = 1 if rst_n else 0

        # ripple from cell 0; each cell reads m from cells that have not moved yet
        i = 0
        while True:
            if i > 0 and not rst_n:
                break
            m = self._mod(i)
            o_old, b_old = self.o[i], self.b[i]
            if o_old and m:
                self.decisions.append((i, p_bits[i]))
            self.o[i] = b_old
            swallow = o_old and m and p_bits[i]
            self.b[i] = int(not b_old and not swallow and not (i == 0 and reset_cell0))
            rose = self.o[i] == 1 and o_old == 0
            if not rose or i == CELLS - 1:
                break
            i += 1

        # cells 1..3 and g are held asynchronously while rst_n is low
        if not rst_n:
            self.o[1:] = [0, 0, 0]
            self.b[1:] = [1, 1, 1]

        out_old = self.out
        self.out = self._mod(0) & self.b[0]
        if not rst_n:
            self.g = GRAY_RESET
        elif self.out and not out_old:
            self.g = GRAY[(GRAY.index(self.g) + 1) % len(GRAY)]
            self.cycle += 1
            self.offset = -1
        if self.cycle >= 0:
            self.offset += 1

        return State(self.edge, self.o[0], self.o[1], self.g, self.out, self.cycle,
                     self.offset if self.cycle >= 0 else 0, tuple(self.o), tuple(self.b))


@dataclass
class Run:
    """States after every DCO rising edge of a simulation, and where the boundaries are."""

    states: list
    boundaries: list    # edge index of each boundary (the edge on which cycle m starts)
    p: list             # p latched for each cycle

    def cycle_lengths(self):
        return [b1 - b0 for b0, b1 in zip(self.boundaries, self.boundaries[1:])]


def simulate(p, edges, release=0):
    """States after DCO rising edges 0 .. edges-1.

    p is a list with one word per cycle (cycle 0 starts at the first boundary) or a
    function of the edge index giving the word at the divider's input at that edge.
    release is the rising edge before the falling edge on which the reset synchroniser
    first takes rst_n high. The divider is held in reset before it, and the first
    boundary is edge release + 1.
    """
    if edges < 1:
        raise DividerError("edges must be at least 1")
    if release < 0:
        raise DividerError("release must not be negative")
    if callable(p):
        word_at = p
    else:
        words = list(p)
        if not words:
            raise DividerError("p needs at least one word")
        for word in words:
            _check_p(word)

        def word_at(edge):
            return words[min(max(divider.cycle, 0), len(words) - 1)]

    divider = Divider()
    states, boundaries, latched = [], [], []
    for edge in range(edges):
        state = divider.step(edge >= release, word_at(edge))
        if state.out and state.offset == 0:
            boundaries.append(edge)
        if state.offset == 1:
            latched.append(divider.latched)
        states.append(state)
    return Run(states, boundaries, latched)


# Decoding a sampled state near a boundary

def window(p_before, p_after):
    """States at offsets -WINDOW..WINDOW around a boundary, keyed by offset.

    p_before is the word of the cycle that ends at the boundary and p_after that of
    the cycle it starts. g is given relative to the new cycle: 0 for its own count
    value, -1 for the count of the cycle before.
    """
    _check_p(p_before)
    _check_p(p_after)
    run = simulate([p_before, p_before, p_after, p_after], 3 * RATIO_MAX + 2 * WINDOW)
    boundary = run.boundaries[2]
    new = run.states[boundary].g
    found = {}
    for offset in range(-WINDOW, WINDOW + 1):
        state = run.states[boundary + offset]
        relative = 0 if state.g == new else -1
        found[offset] = (state.c1, state.c2, relative)
    return found


def table(p_before, p_after):
    """Map (c1, c2, relative g) to the sorted offsets that show it, within the window."""
    entries = {}
    for offset, key in window(p_before, p_after).items():
        entries.setdefault(key, []).append(offset)
    return {key: sorted(offsets) for key, offsets in entries.items()}


def candidates(c1, c2, g, p_before, p_after, g_new):
    """Offsets from the boundary whose new cycle counts g_new that show (c1, c2, g).

    An empty list means the state is not seen within WINDOW edges of that boundary.
    """
    for name, bit in (("c1", c1), ("c2", c2)):
        if bit not in (0, 1):
            raise DividerError(f"{name} must be 0 or 1, not {bit!r}")
    index = gray_index(g_new)
    g_index = gray_index(g)
    if g_index == index:
        relative = 0
    elif g_index == (index - 1) % len(GRAY):
        relative = -1
    else:
        return []
    return table(p_before, p_after).get((c1, c2, relative), [])


def edges_from_boundary(c1, c2, g, p_before, p_after, g_new):
    """Signed DCO rising edges from the boundary to the sampled edge, or None if ambiguous.

    Raises DividerError when the state can't occur within WINDOW edges of the boundary.
    """
    found = candidates(c1, c2, g, p_before, p_after, g_new)
    if not found:
        raise DividerError(
            f"state c1={c1} c2={c2} g={g:#05b} is not within {WINDOW} edges of the boundary")
    return found[0] if len(found) == 1 else None
