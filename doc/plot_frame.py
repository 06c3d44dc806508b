import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import curves

folder, target = Path(sys.argv[1]), Path(sys.argv[2])
frame = Path("spec") / "model" / "tt" / "frame" / "frame.dat"
if not (folder / frame).is_file():
    sys.exit(f"no {frame} under {folder}; run the model bench at tt first")
try:
    curves.plot_frame(folder, target, plt, frame)
except (OSError, curves.CurveError) as error:
    sys.exit(f"plot_frame: {error}")
