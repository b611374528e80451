# ============================================================================
# rawfile.py  Reader of ngspice ASCII raw files
# ============================================================================

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """{vector name: values} of the first plot of an ASCII raw file."""
    with open(path, errors="replace") as handle:
        text = handle.read()
    if "\nValues:\n" not in text or "Variables:\n" not in text:
        raise RawError(f"{path} is not an ASCII raw file")
    head, body = text.split("\nValues:\n", 1)
    fields = dict(line.split(":", 1) for line in head.split("Variables:\n")[0].splitlines() if ":" in line)
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path} has no variable or point count") from error
    lines = head.split("Variables:\n", 1)[1].strip("\n").splitlines()
    names = [line.split()[1] for line in lines]
    if len(names) != count:
        raise RawError(f"{path} lists {len(names)} variables, not {count}")
    words = body.split()
    numbers = []
    for position, word in enumerate(words):
        if position % (count + 1) == 0:
            continue
        try:
            numbers.append(float(word.split(",")[0]))
        except ValueError as error:
            raise RawError(f"{path}: unreadable value {word!r}") from error
    if len(numbers) != count * points:
        raise RawError(f"{path} holds {len(numbers)} values, not {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors
