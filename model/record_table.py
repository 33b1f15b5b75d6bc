"""Summary table of model frame records: V_RN drop of every pixel after the last shot."""

import math
import sys
from pathlib import Path

PIXELS = 16
FIELDS = {"vrn": 4, "charge": 3, "col": 3, "tap": 3, "acc_width": 2, "status": 3}


class RecordError(ValueError):
    pass


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error

    vrn = {}
    status = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if FIELDS.get(fields[0]) != len(fields):
            raise RecordError(f"{path} line {number}: unexpected line {line!r}")
        try:
            numbers = [int(field) for field in fields[1:-1]]
            value = int(fields[-1]) if fields[0] == "status" else float(fields[-1])
        except ValueError as error:
            raise RecordError(f"{path} line {number}: unreadable number in {line!r}") from error
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number}: {fields[-1]} is not a finite value")
        if fields[0] == "vrn":
            vrn[tuple(numbers)] = value
        elif fields[0] == "status":
            status = (numbers[0], value)

    if status is None:
        raise RecordError(f"{path}: no status line, the frame did not finish")
    shots = max((shot for _, shot in vrn), default=0)
    expected = {(pixel, shot) for pixel in range(PIXELS) for shot in range(shots + 1)}
    if shots < 1 or set(vrn) != expected:
        raise RecordError(f"{path}: V_RN is not read for every pixel before and after every shot")

    drops = [vrn[(pixel, 0)] - vrn[(pixel, shots)] for pixel in range(PIXELS)]
    peak = max(range(PIXELS), key=lambda pixel: drops[pixel])
    return {
        "name": path.stem,
        "shots": shots,
        "drops": drops,
        "peak": peak,
        "ready": status[0],
        "missed": status[1],
    }


def table(records):
    header = f"{'record':<12} {'shots':>5} " + " ".join(f"{'p' + str(pixel):>6}" for pixel in range(PIXELS))
    lines = ["V_RN drop after the last shot (mV)", header + "   peak  missed  ready"]
    for record in records:
        drops = " ".join(f"{1e3 * drop:6.1f}" for drop in record["drops"])
        lines.append(f"{record['name']:<12} {record['shots']:>5} {drops}   {record['peak']:>4}"
                     f"  {record['missed']:>6}  {record['ready']:>5}")
    return "\n".join(lines)


def main(argv):
    if not argv:
        print("usage: python3 -m model.record_table RECORD...", file=sys.stderr)
        return 2
    try:
        records = [read_record(path) for path in argv]
    except RecordError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    print(table(records))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
