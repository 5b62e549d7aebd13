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


def closed_walk(flips):
    """Each change of the inputs by a mask in flips from every state, once, as one closed walk from 000 (Hierholzer)."""
    edges = {state: [state ^ mask for mask in flips] for state in range(8)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if edges[state]:
            stack.append(edges[state].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def single_input_walk():
    return closed_walk((0b100, 0b010, 0b001))


def multi_input_walk():
    return closed_walk((0b110, 0b101, 0b011, 0b111))
