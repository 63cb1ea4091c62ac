"""Logic-level model of the TSPC counter's next-state and decode equations."""

import itertools

import pytest

# s1 s0 per ratio, the unused 11 code with them
CODES = {7: [(0, 0)], 8: [(0, 1)], 9: [(1, 0), (1, 1)]}
STATES = list(itertools.product((0, 1), repeat=5))


def step(state, s1, s0, reset=False):
    """p1..p5 after one clk edge; each flip-flop's output is its first stage's output."""
    p1, p2, p3, p4, p5 = state
    e1 = 1 - s1
    e2 = s1 | s0
    t = 1 if reset else 1 - p4
    x1 = 1 - (t | (e1 & p3) | (e2 & p2 & p5))
    return (x1, 1 - p1, 1 - p2, 1 - p3, 1 - p4)


def decode(state):
    return 1 - (state[1] | state[2])


def loops(s1, s0):
    """Every cycle of the state graph, each as a list of states."""
    found = []
    for start in STATES:
        seen = []
        state = start
        while state not in seen:
            seen.append(state)
            state = step(state, s1, s0)
        cycle = seen[seen.index(state):]
        if not any(set(cycle) == set(other) for other in found):
            found.append(cycle)
    return found


def cycles_to_loop(start, loop, s1, s0):
    state, cycles = start, 0
    while state not in loop:
        state = step(state, s1, s0)
        cycles += 1
    return cycles


@pytest.mark.parametrize("ratio, s1, s0", [(ratio, *code) for ratio, codes in CODES.items() for code in codes])
def test_each_ratio_has_exactly_one_loop_of_its_length(ratio, s1, s0):
    found = loops(s1, s0)

    assert len(found) == 1
    assert len(found[0]) == ratio
    assert sum(decode(state) for state in found[0]) == 1


@pytest.mark.parametrize("ratio, s1, s0, longest", [(7, 0, 0, 6), (8, 0, 1, 6), (9, 1, 0, 10)])
def test_every_state_reaches_the_loop_in_time(ratio, s1, s0, longest):
    loop = loops(s1, s0)[0]

    assert max(cycles_to_loop(state, loop, s1, s0) for state in STATES) == longest


def fb_rises(start, s1, s0, edges=60):
    """clk edges, counted from 1, on which fb rises; the output flip-flop latches the decode."""
    state, po, rises = start, 0, []
    for edge in range(1, edges + 1):
        latched = decode(state)
        state = step(state, s1, s0)
        if latched and not po:
            rises.append(edge)
        po = latched
    return rises


def settled_edge(start, ratio, s1, s0):
    """The fb rise from which every fb period is the ratio."""
    rises = fb_rises(start, s1, s0)
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    last_wrong = max((index + 1 for index, period in enumerate(periods) if period != ratio), default=0)
    return rises[last_wrong]


@pytest.mark.parametrize("ratio, s1, s0, latest", [(7, 0, 0, 9), (8, 0, 1, 10), (9, 1, 0, 14)])
def test_fb_periods_are_right_from_a_fixed_edge_after_power_up(ratio, s1, s0, latest):
    assert max(settled_edge(state, ratio, s1, s0) for state in STATES) == latest
    assert settled_edge((0, 1, 1, 1, 0), 9, 1, 0) == 14


def test_farthest_state_gives_short_fb_periods_before_it_settles():
    rises = fb_rises((0, 1, 1, 1, 0), 1, 0)
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]

    assert periods[-1] == 9
    assert any(period != 9 for period in periods)


def test_ratio_8_runs_through_the_documented_states():
    state = (1, 1, 0, 1, 0)
    seen = []
    for _ in range(8):
        seen.append("".join(str(bit) for bit in state))
        state = step(state, 0, 1)

    assert seen == ["11010", "10010", "10110", "00100", "01101", "01001", "01011", "01010"]
    assert state == (1, 1, 0, 1, 0)


def test_plain_johnson_counter_has_a_second_loop():
    def johnson(state):
        p1, p2, p3, p4, p5 = state
        return (p4, 1 - p1, 1 - p2, 1 - p3, 1 - p4)

    cycles = set()
    for start in STATES:
        state = start
        for _ in range(40):
            state = johnson(state)
        orbit = [state]
        while johnson(orbit[-1]) != orbit[0]:
            orbit.append(johnson(orbit[-1]))
        cycles.add(frozenset(orbit))

    assert sorted(len(cycle) for cycle in cycles) == [8, 8]


@pytest.mark.parametrize("s1, s0", [(0, 0), (0, 1), (1, 0)])
def test_reset_flushes_every_state_to_01010_in_five_edges(s1, s0):
    for start in STATES:
        state = start
        for _ in range(5):
            state = step(state, s1, s0, reset=True)

        assert state == (0, 1, 0, 1, 0)
        assert decode(state) == 0
