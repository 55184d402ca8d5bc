import cmath
import math

Z0 = 50.0
CARRIER = 24.125e9
BAND = [23.5e9 + step * 1e7 for step in range(101)]

# stand-ins of the test: scale of L1, of L2, of C, through and coupled exchanged
STAND_INS = {
    "ideal": (1.0, 1.0, 1.0, False),
    "capacitors_low": (1.0, 1.0, 0.9, False),
    "capacitors_high": (1.0, 1.0, 1.1, False),
    "l1_low": (0.9, 1.0, 1.0, False),
    "l2_low": (1.0, 0.9, 1.0, False),
    "lscale_high": (1.07, 1.07, 1.0, False),
    "swapped": (1.0, 1.0, 1.0, True),
}


def solve(matrix, right):
    size = len(right)
    rows = [row[:] + [value] for row, value in zip(matrix, right)]
    for pivot in range(size):
        for row in range(pivot + 1, size):
            factor = rows[row][pivot] / rows[pivot][pivot]
            for column in range(pivot, size + 1):
                rows[row][column] -= factor * rows[pivot][column]
    result = [0j] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def outputs(frequency, l1_scale, l2_scale, c_scale, swapped):
    """(v(through), v(coupled)) of the bench: 1 V behind 50 ohm into in, 50 ohm on every port."""
    omega = 2 * math.pi * frequency
    l1 = l1_scale * Z0 / (2 * math.pi * CARRIER)
    l2 = l2_scale * Z0 / (2 * math.sqrt(2) * math.pi * CARRIER)
    c = c_scale * (1 + math.sqrt(2)) / (2 * math.pi * CARRIER * Z0)
    y1 = 1 / (1j * omega * l1)
    y2 = 1 / (1j * omega * l2)
    node = 1 / Z0 + 1j * omega * c + y1 + y2
    # nodes in, through, coupled, iso; L2 from in to through and coupled to iso, L1 from
    # through to coupled and iso to in; the source as 1/50 A into in
    matrix = [
        [node, -y2, 0, -y1],
        [-y2, node, -y1, 0],
        [0, -y1, node, -y2],
        [-y1, 0, -y2, node],
    ]
    _, through, coupled, _ = solve(matrix, [1 / Z0, 0, 0, 0])
    return (coupled, through) if swapped else (through, coupled)


def lead(through, coupled):
    return math.degrees(cmath.phase(through / coupled))


def imbalance(through, coupled):
    return 20 * math.log10(abs(through / coupled))


def loss(output):
    return -20 * math.log10(abs(2 * output))


def figures(stand_in):
    leads = [lead(*outputs(frequency, *stand_in)) for frequency in BAND]
    imbalances = [imbalance(*outputs(frequency, *stand_in)) for frequency in BAND]
    worst = max(leads, key=lambda value: abs(value - 90))
    through, coupled = outputs(CARRIER, *stand_in)
    return (abs(worst - 90), worst, max(abs(value) for value in imbalances),
            loss(through), loss(coupled))


# the literals of tests/balance_test.py
print("# quad_err_deg, lo90_lead_deg, amp_imb_db, il_through_db, il_coupled_db")
print("EXPECTED = {")
for name, stand_in in STAND_INS.items():
    print(f'    "{name}": ({", ".join(f"{value:.7f}" for value in figures(stand_in))}),')
print("}")
for name, frequency in [("23G5", 23.5e9), ("24G5", 24.5e9)]:
    through, coupled = outputs(frequency, *STAND_INS["ideal"])
    print(f"EXPECTED_PHASE_{name} = {lead(through, coupled):.7f}")
    print(f"EXPECTED_IMBALANCE_{name} = {imbalance(through, coupled):.7f}")
