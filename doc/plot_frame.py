import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

folder, target = Path(sys.argv[1]), Path(sys.argv[2])
found = sorted(folder.glob("spec/model/tt/frame/frame.dat"))
if not found:
    sys.exit(f"no frame.dat under {folder}; run the model bench at tt first")
lines = found[0].read_text().split("\n")
names = lines[0].split()
data = np.loadtxt(lines[1:], ndmin=2)
wave = {name: data[:, column] for column, name in enumerate(names)}

figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
axes.plot(wave["time"] * 1e6, wave["ctia"], label="integrator output")
axes.plot(wave["time"] * 1e6, wave["out"], label="OUT")
axes.set_xlabel("time (us)")
axes.set_ylabel("V")
axes.set_title("One frame at 5 pA with the detector, tt")
axes.grid(alpha=0.3)
axes.legend(loc="upper left")
figure.tight_layout()
figure.savefig(target)
print(f"wrote {target}")
