from dataclasses import dataclass


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Slot:
    member: str
    row: int
    column: int
    dummy: bool = False


def parse_pattern(pattern, members):
    """Rows of member letters, given as 'ABBA/BAAB' or as a list of rows."""
    if pattern is None:
        raise PatternError("no pattern given")
    rows = pattern.split("/") if isinstance(pattern, str) else list(pattern)
    rows = [row.strip() for row in rows]
    if not rows or not any(rows):
        raise PatternError("empty pattern")
    width = len(rows[0])
    for number, row in enumerate(rows):
        if len(row) != width:
            raise PatternError(
                f"ragged pattern: row {number} has {len(row)} units, row 0 has {width}")
        for letter in row:
            if letter not in members:
                raise PatternError(
                    f"unknown member '{letter}' in row {number}; members are {', '.join(members)}")
    missing = [member for member in members if not any(member in row for row in rows)]
    if missing:
        raise PatternError(f"member {', '.join(missing)} has no unit in the pattern")
    return rows


def centroids(rows, pitch_x=1.0, pitch_y=1.0):
    sums = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            x, y, count = sums.get(letter, (0.0, 0.0, 0))
            sums[letter] = (x + column * pitch_x, y + row_index * pitch_y, count + 1)
    return {letter: (x / count, y / count) for letter, (x, y, count) in sums.items()}


def check_centroids(rows, pitch_x=1.0, pitch_y=1.0, tolerance=0.005):
    """Refuse a pattern whose members' centroids do not coincide within tolerance (um)."""
    points = centroids(rows, pitch_x, pitch_y)
    units = sum(len(row) for row in rows)
    centre_x = sum(column * pitch_x for row in rows for column in range(len(row))) / units
    centre_y = sum(index * pitch_y for index, row in enumerate(rows) for _ in row) / units
    off = []
    for letter in sorted(points):
        x, y = points[letter]
        distance = max(abs(x - centre_x), abs(y - centre_y))
        if distance > tolerance:
            off.append((letter, distance))
    if off:
        names = ", ".join(f"{letter} ({distance:.3f} um off)" for letter, distance in off)
        raise PatternError(f"centroids do not coincide: member {names}")
    return points


def slots_with_dummy_ring(rows):
    """Every slot of the pattern, framed by one ring of dummies."""
    height, width = len(rows), len(rows[0])
    slots = []
    for row in range(height + 2):
        for column in range(width + 2):
            inside = 1 <= row <= height and 1 <= column <= width
            if inside:
                slots.append(Slot(rows[row - 1][column - 1], row, column))
            else:
                slots.append(Slot("dummy", row, column, dummy=True))
    return slots
