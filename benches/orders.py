import random

SEED = 5
LEAVES = 16
COUNT = 4


def orders(seed=SEED, count=COUNT):
    """Arrival of each leaf in ps after the first, one list per order. The second leaf comes at least 150 ps after
    the first, and every later one on a 50 ps grid up to 1 ns, so later arrivals can tie."""
    draw = random.Random(seed)
    found = []
    for _ in range(count):
        leaves = list(range(LEAVES))
        draw.shuffle(leaves)
        times = sorted(draw.randrange(150, 1001, 50) for _ in leaves[1:])
        arrival = [0] * LEAVES
        for leaf, time in zip(leaves[1:], times):
            arrival[leaf] = time
        found.append(arrival)
    return found


def lines(seed=SEED, count=COUNT):
    """The compose lines of benches/tree.sp that hold the orders."""
    return [f"compose {f'order{index}':<6} values " + " ".join(f"{time:4d}" for time in arrival)
            for index, arrival in enumerate(orders(seed, count), 1)]


if __name__ == "__main__":
    print("\n".join(lines()))
