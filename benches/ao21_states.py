"""Input states of mcml_ao21 and their outputs, shared by the writers of its benches."""

PINS = ("a1", "a2", "b")


def bits(state):
    return (state >> 2) & 1, (state >> 1) & 1, state & 1


def inner(state):
    a1, a2, _ = bits(state)
    return a1 & a2


def output(state):
    return inner(state) | bits(state)[2]


def label(state):
    return "".join(map(str, bits(state)))


def single_input_walk():
    """Every flip of one input from every state, once each, as one closed walk from 000 (Hierholzer)."""
    edges = {state: [state ^ (1 << bit) for bit in (2, 1, 0)] for state in range(8)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if edges[state]:
            stack.append(edges[state].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def multi_input_walk():
    """Every change of two or three inputs at once from every state, once each, as one closed walk from 000."""
    edges = {state: [state ^ flips for flips in (0b110, 0b101, 0b011, 0b111)] for state in range(8)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if edges[state]:
            stack.append(edges[state].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]
