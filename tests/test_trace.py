import contextlib
import importlib.util
import io
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trace", ROOT / "tests" / "logic" / "trace.py")
trace = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trace)

HEADER = "time " + " ".join(trace.OUTPUTS)
WIDTH = len(trace.OUTPUTS)


def rtl_text(rows):
    """Icarus trace: header, then sample number and a bit for each output; row 0 unknown, as before the first edge."""
    lines = [HEADER, "0 " + " ".join("x" * WIDTH)]
    lines += [f"{number} " + " ".join(str(bit) for bit in bits) for number, bits in enumerate(rows, 1)]
    return "\n".join(lines + ["tests/logic/trace_tb.sv:52: $finish called at 4000000 (1ps)"]) + "\n"


def gates_text(rows, levels=(0.0, 1.0)):
    """ngspice wrdata table: time in seconds, a level for each output; row 0 all low."""
    lines = [" " + "  ".join(f"{name:<14}" for name in HEADER.split())]
    for number, bits in enumerate([[0] * WIDTH] + rows):
        lines.append(f" {number * 1e-6:.8e}  " + "  ".join(f"{levels[bit]:.8e}" for bit in bits))
    return "\n".join(lines) + "\n"


ROWS = [[0] * 12, [1, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0], [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0]]


def run(gates, rtl):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "gates.dat").write_text(gates)
        Path(folder, "rtl.log").write_text(rtl)
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = trace.main([str(Path(folder, "gates.dat")), str(Path(folder, "rtl.log"))])
        return status, out.getvalue(), err.getvalue()


class TraceTest(unittest.TestCase):
    def test_equal_traces(self):
        self.assertEqual(run(gates_text(ROWS), rtl_text(ROWS))[:2], (0, "gate_mismatches = 0\n"))

    def test_one_flipped_bit_is_one_mismatch(self):
        flipped = [row[:] for row in ROWS]
        flipped[2][4] = 0
        status, out, err = run(gates_text(flipped), rtl_text(ROWS))
        self.assertEqual((status, out), (0, "gate_mismatches = 1\n"))
        self.assertIn("MISMATCH at 3 us: sh", err)

    def test_rows_shifted_by_one_cycle(self):
        shifted = [ROWS[0]] + ROWS[:-1]
        self.assertEqual(run(gates_text(shifted), rtl_text(ROWS))[1], "gate_mismatches = 2\n")

    def test_sample_zero_is_not_compared(self):
        gates = gates_text(ROWS).replace(" 0.00000000e+00  0.00000000e+00", " 0.00000000e+00  1.00000000e+00", 1)
        self.assertEqual(run(gates, rtl_text(ROWS))[1], "gate_mismatches = 0\n")

    def test_level_between_rails_fails(self):
        self.assertEqual(run(gates_text(ROWS, levels=(0.0, 0.5)), rtl_text(ROWS))[0], 1)

    def test_unknown_rtl_output_after_first_edge_fails(self):
        rtl = rtl_text(ROWS).replace("2 1 0 0 0 0 0 0 0 1 0 1 0", "2 1 0 0 x 0 0 0 0 1 0 1 0")
        self.assertEqual(run(gates_text(ROWS), rtl)[0], 1)

    def test_short_gate_trace_fails(self):
        self.assertEqual(run(gates_text(ROWS[:-1]), rtl_text(ROWS))[0], 1)

    def test_gate_row_off_the_microsecond_grid_fails(self):
        gates = gates_text(ROWS).replace("2.00000000e-06", "2.50000000e-06")
        self.assertEqual(run(gates, rtl_text(ROWS))[0], 1)

    def test_missing_column_fails(self):
        gates = "\n".join(" ".join(line.split()[:-1]) for line in gates_text(ROWS).splitlines())
        self.assertEqual(run(gates, rtl_text(ROWS))[0], 1)

    def test_missing_file_fails(self):
        self.assertEqual(trace.main(["/nonexistent/gates.dat", "/nonexistent/rtl.log"]), 1)


if __name__ == "__main__":
    unittest.main()
