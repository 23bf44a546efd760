SEED = 0x001
LENGTH = 511


def advance(state):
    feedback = ((state >> 8) ^ (state >> 4)) & 1
    return ((state << 1) & 0x1FF) | feedback


def sequence(seed=SEED):
    states = [seed]
    for _ in range(LENGTH - 1):
        states.append(advance(states[-1]))
    return states


STATES = sequence()
INDEX = {state: count for count, state in enumerate(STATES)}


def state_after(count, seed=SEED):
    return STATES[(INDEX[seed] + count) % LENGTH]


def count_of(state):
    """Advances from the seed, 0 to 510."""
    if state not in INDEX:
        raise ValueError(f"0x{state:03x} is not a state of the LFSR")
    return INDEX[state]
