import csv
import sys
from pathlib import Path

from .model import published_efficiency

CASES = Path(__file__).resolve().parents[1] / "tests/fixtures/injection_efficiency_table4.csv"
COLUMNS = ("circuit", "gain_db", "efficiency_pct")

# PUBLISHED TEST CIRCUIT
CINT = 10e-15
T_INT = 10e-3
RJ = 1e9
CJ = 1e-12


def read_cases(path):
    lines = [line for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no cases")
    if tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: columns {', '.join(rows[0])}, expected {', '.join(COLUMNS)}")
    cases = []
    for number, row in enumerate(rows, 2):
        try:
            cases.append((row["circuit"], float(row["gain_db"]), float(row["efficiency_pct"])))
        except (TypeError, ValueError):
            raise ValueError(f"{path}: case {number - 1} is not readable") from None
    return cases


def errors(cases):
    """Model efficiency less the published one, in points, for each case."""
    return [(circuit, 100 * published_efficiency(gain, CINT, T_INT, RJ, CJ), published)
            for circuit, gain, published in cases]


def main(path=CASES):
    results = errors(read_cases(path))
    print("paper figures: the published formula at Cint 10 fF, t_int 10 ms, Rj 1 GOhm, Cj 1 pF, in percent")
    for circuit, model, published in results:
        print(f"{circuit.lower()}_model_pct = {model:.4f}")
        print(f"{circuit.lower()}_published_pct = {published:.4f}")
        print(f"{circuit.lower()}_error_points = {model - published:.4f}")
    print(f"max_error_points = {max(abs(model - published) for _, model, published in results):.4f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (OSError, ValueError) as error:
        sys.exit(f"paper: {error}")
